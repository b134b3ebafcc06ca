channel with CLK stopped high for 2 ms in mid-anodic at tt
.include tests/cases/channel_tt.inc
.include tests/cases/splitter_wiring.inc
.include benches/trim.inc
.model stim_sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"]

* 50 clocks into ANODIC. Nothing switches during the stop, so the step is
* allowed to grow to 2 us there.
.param clock_pulses=178 stop_high=1 tresume=2229u cathodic_stop=0
.param tstop=2302u tmax=2u
.include tests/cases/clock_stop.inc
.end
