#!/usr/bin/env bash
# Runs a mismatch measurement on a stand-in deck and checks every figure of an
# expected file within 0.1 %.
#   mismatch_measure.sh DECK EXPECTED
#   mismatch_measure.sh --expect-fail DECK
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
expect=pass
if [ "${1:-}" = "--expect-fail" ]; then
  expect=fail
  shift
fi
deck=$1
name=$(basename "$deck" .sp)
run="$root/build/tests/$name"
rm -rf "$run"
mkdir -p "$run"
bash "$root/benches/spiceinit.sh" "$run"
ln -s "$root" "$run/root"
sed "s|\$ROOT|./root|g" "$root/$deck" > "$run/run.sp"

cd "$run"
timeout 600 ngspice -b run.sp > run.log 2>&1
status=$?
grep -E '^[a-z_0-9]+ = ' run.log > figures.txt

if [ "$expect" = fail ]; then
  if [ $status -ne 0 ] || grep -qE '^Error|failed!' run.log; then
    echo "PASS: $name fails as it must"
    exit 0
  fi
  echo "FAIL: $name gave figures on an input that must fail"
  exit 1
fi
if [ $status -ne 0 ] || grep -qE '^Error|failed!' run.log; then
  echo "FAIL: $name stopped, see $run/run.log"
  exit 1
fi
python3 - figures.txt "$root/$2" "$name" <<'PY'
import sys
def read(path):
    figures = {}
    for line in open(path):
        name, _, value = line.partition(" = ")
        figures[name.strip()] = float(value)
    return figures
got, expected, name = read(sys.argv[1]), read(sys.argv[2]), sys.argv[3]
wrong = [f"{key} = {got.get(key)} (expected {value})" for key, value in expected.items()
         if key not in got or abs(got[key] - value) > 1e-3 * abs(value)]
if wrong:
    print(f"FAIL: {name}: " + "; ".join(wrong))
    sys.exit(1)
print(f"PASS: {name}: {len(expected)} figures as expected")
PY
