channel with CLK stopped low for 20 us in mid-cathodic at tt
.include tests/cases/channel_tt.inc
.include tests/cases/splitter_wiring.inc
.include benches/trim.inc
.model stim_sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"]

* 50 clocks into CATHODIC; the cathodic phase ends 20 us late and the anodic
* phase about 5 us after that.
.param clock_pulses=67 stop_high=0 tresume=137.5u cathodic_stop=1
.param tstop=326u tmax=200n
.include tests/cases/clock_stop.inc
.end
