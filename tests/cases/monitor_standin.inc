* STAND-IN MONITOR
* Each output is an ideal edge of 0.02 mV at edge_up (ABOVE) or -edge_down
* (BELOW) from VREF, or at its release point edge_up_off or -edge_down_off, delayed by rec_delay through a matched line and gated by
* EN's steps delayed by settle_delay. iinj puts q_on1, q_off1, q_on2 and q_off2
* into ELEC in 4 us pulses from 3 us after each EN edge, which move ELEC by
* 2 mV per pC. The deck sets these and notch, icell's supply current and the
* sources glitch and below_ok.
.param tramp=5u

* SUPPLIES AND REFERENCE
vdd_dc vdd vdd_ramp {vdd}
vdd_ramp vdd_ramp 0 pwl(0 0 {tramp} {vdd})
vddd_dc vddd 0 {vddd}
rvddd vddd 0 1k
iref_dc iref 0 3u
riref iref 0 1k
vref_dc vref_src vref_ramp {vdd/2}
vref_ramp vref_ramp 0 pwl(0 0 {tramp} {vdd/2})
rref vref_src vref 20

* ENABLE
.include benches/monitor_timing.inc
ven_dc en_src en_steps {vddd}
ven_steps en_steps 0 pwl(0 0 {t_on1} 0 {t_on1+50n} {vddd} {t_off1} {vddd} {t_off1+50n} 0
+ {t_on2} 0 {t_on2+50n} {vddd} {t_off2} {vddd} {t_off2+50n} 0)
ben en 0 v = v(vdd)*v(en_src)/{vddd}
vlate_steps late_steps 0 pwl(0 0 {t_on1+settle_delay} 0 {t_on1+settle_delay+50n} {vddd}
+ {t_off1+settle_delay} {vddd} {t_off1+settle_delay+50n} 0 {t_on2+settle_delay} 0
+ {t_on2+settle_delay+50n} {vddd} {t_off2+settle_delay} {vddd} {t_off2+settle_delay+50n} 0)
ben_late en_late 0 v = v(vdd)*(v(en_src) - v(en_steps) + v(late_steps))/{vddd}

* ELECTRODE
vsweep sweep 0 30m
belec elec_a vref_src v = 30m - abs(v(sweep) - 60m)
velec_steps elec_b elec_a pwl(0 0 {t_swing} 0 {t_swing+2u} {0.6-vdd/2} {t_swing+12u} {0.6-vdd/2}
+ {t_swing+16u} {vdd/2-0.7} {t_swing+26u} {vdd/2-0.7} {t_swing+28u} {near_high}
+ {t_far_low} {near_high} {t_far_low+50n} {far_low} {t_rec_high} {far_low} {t_rec_high+50n} {near_high}
+ {t_far_high} {near_high} {t_far_high+50n} {far_high} {t_rec_low} {far_high} {t_rec_low+50n} {near_low})
vmeas elec_b elec_c 0
rs elec_c elec 8k
celec elec 0 1p
iinj 0 elec pwl(0 0 {t_on1+3u} 0 {t_on1+3.01u} {q_on1/4u} {t_on1+7u} {q_on1/4u} {t_on1+7.01u} 0
+ {t_off1+3u} 0 {t_off1+3.01u} {q_off1/4u} {t_off1+7u} {q_off1/4u} {t_off1+7.01u} 0
+ {t_on2+3u} 0 {t_on2+3.01u} {q_on2/4u} {t_on2+7u} {q_on2/4u} {t_on2+7.01u} 0
+ {t_off2+3u} 0 {t_off2+3.01u} {q_off2/4u} {t_off2+7u} {q_off2/4u} {t_off2+7.01u} 0)

* OUTPUTS
* On the sweep's way down (vsweep above 60 mV) ABOVE uses edge_up_off, and on
* the way up and in the transient BELOW uses edge_down_off.
bedge_up edge_up_now 0 v = {edge_up_off} + ({edge_up} - {edge_up_off})*u(60m - v(sweep))
bedge_down edge_down_now 0 v = {edge_down} + ({edge_down_off} - {edge_down})*u(60m - v(sweep))
babove_now above_now 0 v = 0.5*v(vdd)*(1 + tanh((v(elec) - v(vref) - v(edge_up_now))/0.02m))
bbelow_now below_now 0 v = 0.5*v(vdd)*(1 + tanh((v(vref) - v(elec) - v(edge_down_now))/0.02m))
tabove above_now 0 above_late 0 z0=50 td={rec_delay}
rabove above_late 0 50
tbelow below_now 0 below_late 0 z0=50 td={rec_delay}
rbelow below_late 0 50
* notch = 1 takes ABOVE low again while ELEC is 20 mV to 22 mV above VREF.
babove above 0 v = v(above_late)*v(en_late)/{vdd}*(1 - {notch}*0.5*(tanh((v(elec) - v(vref) - 20m)/0.02m)
+ - tanh((v(elec) - v(vref) - 22m)/0.02m)))
bbelow below 0 v = v(below_late)*v(en_late)/{vdd}*v(below_ok) + v(glitch)

* SUPPLY CURRENT
vmon vdd vdd_cell 0
