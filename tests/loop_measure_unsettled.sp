loop figures on a stand-in whose loop cannot hold MAIN at TAP
* A DC loop gain of 3e-3 leaves MAIN far below TAP.
.param gm=1n kc=0 c1=160p
VDD vdd 0 3.3
VUPPER upper_src 0 3.3
RUPPER upper_src upper 1k
.include tests/cases/loop_standin.inc
.include benches/loop_measure.inc

.control
echo "PASS loop figures on an unsettled loop"
.endc
.end
