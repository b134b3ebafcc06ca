* MODELS AT SS_COLD
.lib cornerMOSlv.lib mos_ss
.lib cornerMOShv.lib mos_ss
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_wcs
.include sg13g2_stdcell.spice
.param vdd=2.9 vddd=1.08
.temp 0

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
