channel at code 2 at tt
.include tests/cases/channel_tt.inc
.include tests/cases/splitter_wiring.inc
.include benches/channel_body.inc
.include benches/trim.inc
.param code=2
.model stim_sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"]
.include tests/cases/code_check.inc
.include tests/cases/code_verdict.inc
.end
