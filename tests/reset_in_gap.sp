reset applied in the interphase gap at tt
.include tests/cases/channel_tt.inc
.include tests/cases/splitter_wiring.inc
.include benches/channel_body.inc
.include benches/trim.inc
.model stim_sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"]

* RST_N low for 2 us, 5 us into the gap
.param treset={tstart+1u+1u+100u+5u}
.include benches/channel_measure.inc

.control
let t_end = tstop_run - 1u
meas tran busy_end find v(busy) at=$&t_end
let ok = 1
if abs(residual) > 0.1
  let ok = 0
end
if busy_end > halfd
  let ok = 0
end
if ok = 1
  echo "PASS residual after a reset in the gap"
else
  echo "FAIL residual after a reset in the gap"
end
.endc
.end
