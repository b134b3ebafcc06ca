stim channel hold stage from a code-0 START with INSERT_EN high
.include circuits/stim_channel.spice
.include benches/channel_body.inc
.include benches/trim.inc
.param code=0 insert=1

* C_H START
* A bench current across C_H charges it to start_mv from 20 us to 41 us, while the
* channel still idles in reset. An initial condition on ELEC instead made the
* operating point at time zero fail for a positive start. The default lies 2 mV
* outside the window's lower edge at tt (12.15 mV).
.param start_mv=-14
.param precharge={ch*start_mv*1m/20u}
ipre vret ech pwl(0 0 20u 0 21u {precharge} 40u {precharge} 41u 0)

* At tt the stage ends after three pulses, 176 us into the run, and the reading
* follows 2 us later.
.param tstop=184u
.csparam tstart_run={tstart}

.model stim_sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"]
.include benches/hold_measure.inc
.end
