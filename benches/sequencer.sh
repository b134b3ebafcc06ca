#!/usr/bin/env bash
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
cd "$SIGNOFF_DIR"

fail() {
  echo "sequencer bench: $1" >&2
  exit 1
}

# BUILD
iverilog -g2012 -o reset.vvp "$root/benches/sequencer_reset_tb.sv" "$root/rtl/sequencer.sv" \
  > reset_build.log 2>&1 || fail "reset test does not compile, see $SIGNOFF_DIR/reset_build.log"
iverilog -g2012 -o channel.vvp "$root/benches/sequencer_channel_tb.sv" \
  "$root/model/figures.sv" "$root/model/stim_channel.sv" "$root/rtl/sequencer.sv" \
  > channel_build.log 2>&1 || fail "channel bench does not compile, see $SIGNOFF_DIR/channel_build.log"

# RUNS
# A bench prints its summary line only once it has run to the end
vvp -n reset.vvp > reset.log 2>&1 || fail "reset test stopped, see $SIGNOFF_DIR/reset.log"
vvp -n channel.vvp +figures="$root/tests/cases/figures_tt.txt" +scenarios=cycle \
  > cycle.log 2>&1 || fail "cycle scenarios stopped, see $SIGNOFF_DIR/cycle.log"
vvp -n channel.vvp +figures="$root/tests/cases/figures_tt_never_trip.txt" +scenarios=timeout \
  > timeout.log 2>&1 || fail "timeout scenarios stopped, see $SIGNOFF_DIR/timeout.log"
vvp -n channel.vvp +figures="$root/tests/cases/figures_tt.txt" +scenarios=hold \
  > hold.log 2>&1 || fail "hold scenarios stopped, see $SIGNOFF_DIR/hold.log"
vvp -n channel.vvp +figures="$root/tests/cases/figures_tt.txt" +scenarios=reset_start \
  > reset_start.log 2>&1 || fail "reset_start scenarios stopped, see $SIGNOFF_DIR/reset_start.log"
grep -h -E '^(PASS|FAIL) ' reset.log cycle.log timeout.log hold.log reset_start.log

# SUMMARY
unknown=$(bash "$root/benches/summary.sh" unknown_outputs reset.log) || fail "reset test has no summary"
cycle=$(bash "$root/benches/summary.sh" failures cycle.log) || fail "cycle scenarios have no summary"
timeout=$(bash "$root/benches/summary.sh" failures timeout.log) || fail "timeout scenarios have no summary"
hold=$(bash "$root/benches/summary.sh" failures hold.log) || fail "hold scenarios have no summary"
reset_start=$(bash "$root/benches/summary.sh" failures reset_start.log) \
  || fail "reset_start scenarios have no summary"
echo "failures = $((cycle + timeout + hold))"
echo "reset_start_failures = $reset_start"
echo "unknown_outputs = $unknown"
