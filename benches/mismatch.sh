#!/usr/bin/env bash
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
cd "$SIGNOFF_DIR"
bash "$root/benches/spiceinit.sh" .

# BLOCK RUNS
# Both decks run in one sample, so they share its mismatch draw.
bash "$root/benches/block_runs.sh" || exit 1

# MODEL
# The channel model takes the sample's figures as its parameters. Code 31 gives the
# residual, code 1 the anodic width that sets the timeout rate.
for code in 31 1; do
  if ! vvp -n "$root/build/model/cycle_tb.vvp" +figures=figures.txt +code=$code > "model_$code.log" 2>&1; then
    echo "model run at code $code failed, see $SIGNOFF_DIR/model_$code.log"
    exit 1
  fi
done
number='[-+0-9.eE]+'
{
  grep -E "^(residual_nc|tap_share_[np]|booster_offset_[np]_mv|comparator_(offset_mv|delay_ns)) = $number\$" model_31.log
  sed -n -E "s/^anodic_us = ($number)\$/code1_anodic_us = \1/p" model_1.log
  sed -n -E "s/^tap_share_([np]) = ($number)\$/tap_share_\1_code1 = \2/p" model_1.log
} > figures_printed.txt
if [ "$(wc -l < figures_printed.txt)" -ne 10 ]; then
  echo "model runs gave $(wc -l < figures_printed.txt) of 10 figures, see $SIGNOFF_DIR/model_31.log"
  exit 1
fi
cat figures_printed.txt
