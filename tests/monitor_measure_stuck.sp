monitor figures, BELOW does not recover after the upward pulse, which must stop the run
.param vdd=3.3 vddd=1.2
.param edge_up=13.4m edge_up_off=13.4m edge_down=9.2m edge_down_off=9.2m notch=0 settle_delay=0.8u rec_delay=1.5u
.param q_on1=0.5p q_off1=-0.3p q_on2=-0.2p q_off2=0.7p

* below_ok holds BELOW low from the second recovery step to the end.
.include tests/cases/monitor_standin.inc
icell vdd_cell 0 6u
vglitch glitch 0 0
vbelow_ok below_ok 0 pwl(0 1 125u 1 125.01u 0)

.option method=gear reltol=1e-4
.include benches/monitor_measure.inc

* Reached without an error only if the measurement let the stuck output pass.
.control
echo "PASS monitor figures although BELOW never recovers"
.endc
.end
