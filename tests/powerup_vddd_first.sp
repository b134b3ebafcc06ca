power-up with VDDD first and VDD 500 us later at tt
.include tests/cases/channel_tt.inc
.include tests/cases/splitter_wiring.inc
.include benches/trim.inc
.param tvdd=500u tvddd=0 tramp=100u
.model stim_sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"]
.include tests/cases/powerup.inc
.end
