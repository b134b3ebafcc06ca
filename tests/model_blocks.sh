#!/usr/bin/env bash
# The channel model on the block runs at typical process and 2.9 V without mismatch,
# the centre of the mismatch row. Untrimmed, the cycle must still end by the
# comparator near balance, code 1 near its nominal width, and both boosters must hold
# their systematic offsets small.
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
run="$root/build/tests/model_blocks"
rm -rf "$run"
mkdir -p "$run"
bash "$root/benches/spiceinit.sh" "$run"
cd "$run"

# BLOCK RUNS
python3 "$root/benches/array_units.py" "$root/circuits/integrator.spice" > array_units.inc || exit 1
for part in paths comparator; do
  timeout 1200 ngspice -b "$root/benches/mismatch_$part.sp" > "$part.log" 2>&1
  if [ $? -ne 0 ] || grep -q -E '^Error|[Tt]imestep too small|failed!' "$part.log"; then
    echo "FAIL model blocks: $part run failed, see $run/$part.log"
    exit 1
  fi
done

# MODEL
cat paths.log comparator.log > figures.txt
for code in 31 1; do
  if ! vvp -n "$root/build/model/cycle_tb.vvp" +figures=figures.txt +code=$code > "model_$code.log" 2>&1; then
    echo "FAIL model blocks: model run at code $code failed, see $run/model_$code.log"
    exit 1
  fi
done

# CHECKS
python3 - model_31.log model_1.log <<'PYTHON'
import re
import sys

def figures(path):
    found = {}
    for line in open(path):
        match = re.match(r"^([a-z][a-z0-9_]*) = (\S+)$", line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    return found

full, lsb = figures(sys.argv[1]), figures(sys.argv[2])
checks = [
    ("ended by the comparator at code 31", full.get("comparator_ended") == 1),
    ("ended by the comparator at code 1", lsb.get("comparator_ended") == 1),
    ("|residual| of 0.1 nC or less at code 31", abs(full.get("residual_nc", 1e9)) <= 0.1),
    ("code 1 anodic width within 90 us to 110 us", 90 <= lsb.get("anodic_us", 0) <= 110),
    ("booster_n offset within 0.5 mV", abs(full.get("booster_offset_n_mv", 1e9)) <= 0.5),
    ("booster_p offset within 0.5 mV", abs(full.get("booster_offset_p_mv", 1e9)) <= 0.5),
]
for name, ok in checks:
    print(f"{'PASS' if ok else 'FAIL'} model blocks: {name}")
print({name: full.get(name) for name in ("residual_nc", "booster_offset_n_mv", "booster_offset_p_mv")},
      "code 1 anodic_us", lsb.get("anodic_us"))
sys.exit(0 if all(ok for _, ok in checks) else 1)
PYTHON
