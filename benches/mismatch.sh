#!/usr/bin/env bash
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
cd "$SIGNOFF_DIR"
bash "$root/benches/spiceinit.sh" .

# BLOCK RUNS
# The three decks run in one sample, so they share its mismatch draw.
bash "$root/benches/block_runs.sh" paths comparator monitor || exit 1

# MODEL
# The channel model takes the sample's figures as its parameters. Code 31 gives the
# residual, code 1 the anodic width that sets the timeout rate, and the 5 Hz train the
# electrode offset without and with insertion.
model_run() {
  local log=$1
  shift
  if ! vvp -n "$@" +figures=figures.txt > "$log" 2>&1; then
    echo "model run failed, see $SIGNOFF_DIR/$log"
    exit 1
  fi
}

model_run model_31.log "$root/build/model/cycle_tb.vvp" +code=31
model_run model_1.log "$root/build/model/cycle_tb.vvp" +code=1
model_run model_train.log "$root/build/model/train_tb.vvp"
model_run model_hold.log "$root/build/model/train_tb.vvp" +insert_en=1
number='[-+0-9.eE]+'
{
  grep -E "^(residual_nc|tap_share_[np]|booster_offset_[np]_mv|comparator_(offset_mv|delay_ns)) = $number\$" model_31.log
  sed -n -E "s/^anodic_us = ($number)\$/code1_anodic_us = \1/p" model_1.log
  sed -n -E "s/^tap_share_([np]) = ($number)\$/tap_share_\1_code1 = \2/p" model_1.log
  sed -n -E "s/^offset_5hz_mv = ($number)\$/offset_mismatch_mv = \1/p" model_train.log
  sed -n -E "s/^hold_5hz_mv = ($number)\$/hold_mismatch_mv = \1/p" model_hold.log
  sed -n -E "s/^above_on_mv = ($number)\$/window_high_mv = \1/p" mismatch_monitor.log
  sed -n -E "s/^below_on_mv = ($number)\$/window_low_mv = \1/p" mismatch_monitor.log
} > figures_printed.txt
if [ "$(wc -l < figures_printed.txt)" -ne 14 ]; then
  echo "model runs gave $(wc -l < figures_printed.txt) of 14 figures, see $SIGNOFF_DIR/model_31.log"
  exit 1
fi
cat figures_printed.txt
