loop figures on a two-pole stand-in, full scale worse
* m is 2 at full scale (40.17 deg) and 1 at code 1 (53.56 deg), so the figure
* is the first case's.
.param gm=1m kc={1/3.3} c1=160p
VDD vdd 0 3.3
VUPPER upper_src 0 3.3
RUPPER upper_src upper 1k
.include tests/cases/loop_standin.inc
.include benches/loop_measure.inc

.control
if abs(pm_worst - 40.17) < 0.3
  echo "PASS loop figures, full scale worse"
else
  echo "FAIL loop figures, full scale worse: $&pm_worst deg"
end
.endc
.end
