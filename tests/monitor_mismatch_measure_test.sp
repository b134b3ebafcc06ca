monitor edges for the mismatch command on a stand-in with a window of +13.4 and -9.2 mV and 0.6 and 0.8 mV hysteresis
.param vdd=2.9 vddd=1.2
.param edge_up=13.4m edge_up_off=12.8m edge_down=9.2m edge_down_off=8.4m notch=0 settle_delay=0.8u rec_delay=1.5u
.param q_on1=0 q_off1=0 q_on2=0 q_off2=0
.include tests/cases/monitor_standin.inc
icell vdd_cell 0 6u
vglitch glitch 0 0
vbelow_ok below_ok 0 1
.include benches/mismatch_monitor_measure.inc
.end
