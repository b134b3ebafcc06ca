loop figures on a two-pole stand-in, code 1 worse
* m is 0.5 at full scale (67.10 deg) and 1 at code 1 (53.56 deg), so the figure
* is the second case's.
.param gm=1m kc={-0.5/3.3} c1=160p
VDD vdd 0 3.3
VUPPER upper_src 0 3.3
RUPPER upper_src upper 1k
.include tests/cases/loop_standin.inc
.include benches/loop_measure.inc

.control
if abs(pm_worst - 53.56) < 0.3
  echo "PASS loop figures, code 1 worse"
else
  echo "FAIL loop figures, code 1 worse: $&pm_worst deg"
end
.endc
.end
