#!/usr/bin/env bash
set -u
cd "$(dirname "$0")/.."

# COPY WITH THE FAULT REGISTER LEFT OUT OF POR_N
work=build/tests/reset_count
rm -rf "$work"
mkdir -p "$work/rtl"
cp rtl/sequencer.sv "$work/rtl/"
patch -s -d "$work" -p1 < tests/faults/fault_kept_by_por.patch || { echo "FAIL reset count: patch"; exit 1; }
iverilog -g2012 -o "$work/reset.vvp" benches/sequencer_reset_tb.sv "$work/rtl/sequencer.sv" \
  || { echo "FAIL reset count: build"; exit 1; }
vvp -n "$work/reset.vvp" > "$work/reset.log" 2>&1 || { echo "FAIL reset count: run"; exit 1; }
cat "$work/reset.log"
count=$(bash benches/summary.sh unknown_outputs "$work/reset.log") || { echo "FAIL reset count: no summary"; exit 1; }
if [ "$count" = 2 ]; then
  echo "PASS reset count: FAULT unknown at both checks before the clock starts"
  exit 0
fi
echo "FAIL reset count: $count unknown outputs, 2 expected"
exit 1
