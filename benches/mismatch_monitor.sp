electrode monitor window edges, both sweep directions
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include circuits/bias.spice
.include circuits/level_up.spice
.include circuits/level_down.spice
.include circuits/electrode_monitor.spice
.param vdd=2.9
.temp 27

* SUPPLIES AND BIAS
vsup vdd 0 {vdd}
vsupd vddd 0 1.2
vref_src vref_src 0 {vdd/2}
rref vref_src vref 20
iref iref_pin 0 3u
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
* reference resistor, into the PMOS diode). With the whole supply monitor the
* starting point failed every stepping method in some samples.
xmnd imon imon pbsrc 0 sg13_hv_nmos w=1u l=4u m=12
xrref pbsrc 0 0 rppd w=0.5u l=40u b=11
xmnt pb imon pbsrc 0 sg13_hv_nmos w=1u l=4u
xmpd pb pb vdd vdd sg13_hv_pmos w=1u l=4u

* ENABLE AND ELECTRODE
ven en_src 0 1.2
ren en_src mon_en 200
xlu vdd vddd 0 mon_en en enb level_up
* belec moves ELEC by 30 mV less |vsweep - 60 mV| for the window sweep
vsweep sweep 0 30m
belec elec_src vref_src v = 30m - abs(v(sweep) - 60m)
rs elec_src elec 8k

* MONITOR AND ITS LOADS
xdut vdd 0 elec vref pb en enb above below electrode_monitor
xldabove vdd vddd 0 above above_lv level_down
xldbelow vdd vddd 0 below below_lv level_down

* OPERATING POINT
* Guesses from the nominal point at 2.9 V
.nodeset v(xbias.gp)=1.77 v(xbias.gn)=1.64 v(xbias.bn)=1.04 v(imon)=1.76 v(pb)=1.99
.nodeset v(en)=2.9 v(enb)=0 v(xdut.nb)=0.79

* The window's high-gain points need a path to ground at every node, or a sweep
* point can fail every stepping method. With the extracted monitor KLU lost the
* first operating point in some mismatch samples, where the default solver finds it.
.option rshunt=1e12 method=gear reltol=1e-4
.include benches/mismatch_monitor_measure.inc
.end
