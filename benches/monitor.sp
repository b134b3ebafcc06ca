stim electrode monitor window, settling, recovery, power and enable charge
.param tramp=5u

* SUPPLIES, REFERENCE AND BIAS
* Each has a DC part for the window sweeps and a ramp from 0 V, which alone
* drives the transient once the DC parts are set to zero.
vdd_dc vdd vdd_ramp {vdd}
vdd_ramp vdd_ramp 0 pwl(0 0 {tramp} {vdd})
vddd_dc vddd vddd_ramp {vddd}
vddd_ramp vddd_ramp 0 pwl(0 0 {tramp} {vddd})
vref_dc vref_src vref_ramp {vdd/2}
vref_ramp vref_ramp 0 pwl(0 0 {tramp} {vdd/2})
rref vref_src vref 20
iref_dc iref_pin 0 3u
iref_ramp iref_pin 0 pwl(0 0 {tramp} 3u)
rirefp iref_pin 0 20meg
xbias vdd 0 iref_pin idacn idacp ibstn ibstp iint icmp imon irepn irepp bias
vtie_n idacn 0 0
vtie_i iint 0 0
vtie_c icmp 0 0
vtie_r irepn 0 0
vtie_p idacp vdd 0
vtie_b ibstn vdd 0
vtie_s ibstp 0 0
vtie_q irepp vdd 0

* MONITOR BIAS
* The supply monitor's PB branch alone (its 0.25 uA unit from IMON over its
* reference resistor, into the PMOS diode). The whole supply monitor's latch
* made the sweep's starting point fail every stepping method at tt.
xmnd imon imon pbsrc 0 sg13_hv_nmos w=1u l=4u m=12
xrref pbsrc 0 0 rppd w=0.5u l=40u b=11
xmnt pb imon pbsrc 0 sg13_hv_nmos w=1u l=4u
xmpd pb pb vdd vdd sg13_hv_pmos w=1u l=4u

* ENABLE
* mon_en at VDDD through 200 ohm with 50 ns edges, as from the sequencer's
* output buffer. High for the sweeps, then two enables in the transient.
.include benches/monitor_timing.inc
ven_dc en_src en_steps {vddd}
ven_steps en_steps 0 pwl(0 0 {t_on1} 0 {t_on1+50n} {vddd} {t_off1} {vddd} {t_off1+50n} 0
+ {t_on2} 0 {t_on2+50n} {vddd} {t_off2} {vddd} {t_off2+50n} 0)
ren en_src mon_en 200
xlu vdd vddd 0 mon_en en enb level_up

* ELECTRODE
* ELEC follows VREF through R_S. belec moves it by 30 mV less |vsweep - 60 mV|
* for the window sweep, and by nothing at vsweep's own 30 mV in the transient,
* where velec_steps takes it to both ends of the stimulation swing while the
* monitor is off, then to 0.3 mV beyond each edge of this run's sweep and 50 mV
* beyond the opposite one.
vsweep sweep 0 30m
belec elec_a vref_src v = 30m - abs(v(sweep) - 60m)
velec_steps elec_b elec_a pwl(0 0 {t_swing} 0 {t_swing+2u} {0.6-vdd/2} {t_swing+12u} {0.6-vdd/2}
+ {t_swing+16u} {vdd/2-0.7} {t_swing+26u} {vdd/2-0.7} {t_swing+28u} {near_high}
+ {t_far_low} {near_high} {t_far_low+50n} {far_low} {t_rec_high} {far_low} {t_rec_high+50n} {near_high}
+ {t_far_high} {near_high} {t_far_high+50n} {far_high} {t_rec_low} {far_high} {t_rec_low+50n} {near_low})
vmeas elec_b elec_c 0
rs elec_c elec 8k

* MONITOR AND ITS LOADS
vmon vdd vdd_mon 0
xdut vdd_mon 0 elec vref pb en enb above below electrode_monitor
xldabove vdd vddd 0 above above_lv level_down
xldbelow vdd vddd 0 below below_lv level_down
xwelec elec 0 cparasitic c=100f
xwvref vref 0 cparasitic c=150f
xwen en 0 cparasitic c=20f
xwenb enb 0 cparasitic c=20f
xwabove above 0 cparasitic c=20f
xwbelow below 0 cparasitic c=20f

* The window's high-gain points need a path to ground at every node, or a sweep
* point can fail every stepping method. 1 Tohm adds under 1 nA to the off current.
.option rshunt=1e12 method=gear reltol=1e-4
.include benches/monitor_measure.inc
.end
