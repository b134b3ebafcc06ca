power-up with VDD first and VDDD 500 us later at tt
.include tests/cases/channel_tt.inc
.include tests/cases/splitter_wiring.inc
.include benches/trim.inc
.param tvdd=0 tvddd=500u tramp=100u
.model stim_sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"]
.include tests/cases/powerup.inc
.end
