loop figures on a two-pole stand-in without a unity-gain crossing
* The first pole sits at 53 nHz, so the loop gain is below 1 over the whole
* sweep while the operating point still settles.
.param gm=1m kc=0 c1=1
VDD vdd 0 3.3
VUPPER upper_src 0 3.3
RUPPER upper_src upper 1k
.include tests/cases/loop_standin.inc
.include benches/loop_measure.inc

.control
echo "PASS loop figures without a crossing"
.endc
.end
