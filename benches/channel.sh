#!/usr/bin/env bash
# The whole channel at full scale on transistors, then the block runs of the same
# corner and the channel model fed by them. Prints the channel figures and the
# model's beside them.
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
cd "$SIGNOFF_DIR"
bash "$root/benches/channel_deck.sh" channel || exit 1

# TRANSISTORS AND BLOCK RUNS
# The block runs are short and go beside the channel run.
timeout 6000 ngspice -b channel.sp > channel.log 2>&1 &
channel_run=$!
bash "$root/benches/block_runs.sh" paths comparator monitor
blocks=$?
wait $channel_run
channel=$?
if [ $channel -ne 0 ] || grep -q -E '^Error|[Tt]imestep too small|failed!|[Tt]ransient op|source stepping failed' channel.log; then
  echo "channel run failed, see $SIGNOFF_DIR/channel.log"
  exit 1
fi
[ $blocks -eq 0 ] || exit 1
grep -E '^[a-z][a-z0-9_]* = [-+0-9.eE]+$' channel.log

# MODEL
# The train runs twice, without and with insertion
model_run() {
  local log=$1
  shift
  if ! vvp -n "$@" +figures=figures.txt > "$log" 2>&1; then
    echo "model run failed, see $SIGNOFF_DIR/$log"
    exit 1
  fi
}

printed() {
  grep -E "^$1 = [-+0-9.eE]+\$" "$2" || {
    echo "model train run gave no $1, see $SIGNOFF_DIR/$2"
    exit 1
  }
}

model_run model_cycle.log "$root/build/model/cycle_tb.vvp"
model_run model_train.log "$root/build/model/train_tb.vvp"
model_run model_hold.log "$root/build/model/train_tb.vvp" +insert_en=1
python3 "$root/benches/model_error.py" channel.log model_cycle.log || exit 1
printed offset_5hz_mv model_train.log
printed hold_5hz_mv model_hold.log
