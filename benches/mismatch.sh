#!/usr/bin/env bash
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
cd "$SIGNOFF_DIR"
bash "$root/benches/spiceinit.sh" .

# BLOCK RUNS
# Both decks run in one sample, so they share its mismatch draw. A log that
# shows an error, a transient operating point or a stalled step fails the sample.
status=0
for part in paths comparator; do
  bash "$root/benches/corner_deck.sh" "$root/benches/mismatch_$part.sp" "mismatch_$part.sp"
  timeout 1200 ngspice -b "mismatch_$part.sp" > "mismatch_$part.log" 2>&1
  if [ $? -ne 0 ] || grep -q -E '^Error|[Tt]ransient op|source stepping failed|[Tt]imestep too small|failed!' "mismatch_$part.log"; then
    echo "mismatch $part run failed, see $SIGNOFF_DIR/mismatch_$part.log"
    status=1
  fi
done
[ $status -eq 0 ] || exit 1

# CHARGE BALANCE
cat mismatch_paths.log mismatch_comparator.log | python3 "$root/benches/charge_balance.py"
