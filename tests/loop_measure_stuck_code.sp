loop figures on a stand-in whose code does not follow VUPPER
* UPPER is held by a source of its own, so both cases would run at full scale.
.param gm=1m kc={1/3.3} c1=160p
VDD vdd 0 3.3
VUPPER upper_src 0 3.3
RUPPER upper_src 0 1k
VHELD upper 0 3.3
.include tests/cases/loop_standin.inc
.include benches/loop_measure.inc

.control
echo "PASS loop figures with a stuck code"
.endc
.end
