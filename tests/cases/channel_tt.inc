* MODELS AT TT
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.param vdd=3.3 vddd=1.2
.temp 27

* CELLS
.include circuits/bias.spice
.include circuits/dac_n.spice
.include circuits/dac_p.spice
.include circuits/splitter_n.spice
.include circuits/splitter_p.spice
.include circuits/booster_n.spice
.include circuits/booster_p.spice
.include circuits/integrator.spice
.include circuits/comparator.spice
.include circuits/latch.spice
.include circuits/level_up.spice
.include circuits/level_down.spice
.include circuits/supply_monitor.spice
.include circuits/clock_watchdog.spice
.include circuits/electrode_monitor.spice
.include circuits/stim_channel.spice
