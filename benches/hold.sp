stim channel hold stage from a code-0 START with INSERT_EN high
.include circuits/stim_channel.spice
.include benches/channel_body.inc
.include benches/trim.inc
.param code=0 insert=1

* C_H START
* The operating point at time zero, with every rail still at 0 V, leaves C_H
* charged to start_mv; the power-up ramps carry that charge over to VREF. The
* default lies 2 mV outside the window's lower edge at tt (12.15 mV).
.param start_mv=-14
.ic v(ech)={start_mv*1m}

* At tt the stage ends after three pulses, 176 us into the run; the stop leaves
* room for one pulse more.
.param tstop=210u
.csparam tstart_run={tstart}

.model stim_sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"]
.include benches/hold_measure.inc
.end
