stim channel at full scale into the electrode model
.include circuits/stim_channel.spice
.include benches/channel_body.inc
.include benches/trim.inc

* The residual is read 20 us after the anodic phase ends, near 277 us at every corner.
.param tstop=303u
.model stim_sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"]
.include benches/channel_measure.inc
.end
