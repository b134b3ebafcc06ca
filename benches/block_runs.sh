#!/usr/bin/env bash
# The block decks named as arguments (paths, comparator, monitor, lag; every one when none
# is named) at the corner that signoff sets, run in the current folder. Their figures go
# to figures.txt, the channel model's parameters.
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
parts=("$@")
[ ${#parts[@]} -gt 0 ] || parts=(paths comparator monitor lag)

# ARRAY UNITS OF THE NETLIST IN USE
python3 "$root/benches/array_units.py" "$SIGNOFF_NETLIST" > array_units.inc || exit 1

# A log that shows an error or a stalled step fails the run, and so does a transient
# operating point anywhere but in the comparator's offset sweep, which checks its own
# points. stdbuf keeps ngspice's notes in order with its figures.
status=0
for part in "${parts[@]}"; do
  if [ ! -f "$root/benches/mismatch_$part.sp" ]; then
    echo "$part block run failed, benches/mismatch_$part.sp is missing"
    status=1
    continue
  fi
  bash "$root/benches/corner_deck.sh" "$root/benches/mismatch_$part.sp" "mismatch_$part.sp"
  timeout 1200 stdbuf -o0 -e0 ngspice -b "mismatch_$part.sp" > "mismatch_$part.log" 2>&1
  code=$?
  checked="mismatch_$part.log"
  if [ $part = comparator ]; then
    sed -n '/^ramp delay run$/,$p' "mismatch_$part.log" > mismatch_ramp.log
    checked=mismatch_ramp.log
  fi
  if [ $code -ne 0 ] || grep -q -E '^Error|[Tt]imestep too small|failed!' "mismatch_$part.log" \
     || grep -q -E '[Tt]ransient op|source stepping failed' "$checked"; then
    echo "$part block run failed, see $PWD/mismatch_$part.log"
    status=1
  fi
done
[ $status -eq 0 ] || exit 1

# ONE PRINT EACH
single() {
  if [ "$(grep -c -E "^$2 = [-+0-9.eE]+\$" "mismatch_$1.log")" -ne 1 ]; then
    echo "$1 block run gave no single $2, see $PWD/mismatch_$1.log"
    status=1
  fi
}
for part in "${parts[@]}"; do
  case $part in
    monitor) for edge in above_on_mv above_off_mv below_on_mv below_off_mv; do single monitor $edge; done ;;
    lag) for code in 31 1; do single lag lag_$code; done ;;
  esac
done
[ $status -eq 0 ] || exit 1
for part in "${parts[@]}"; do
  cat "mismatch_$part.log"
done > figures.txt
