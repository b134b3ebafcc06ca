#!/usr/bin/env bash
# The channel model at every code from the block runs at tt (3.3 V, 27 C, no
# mismatch, schematic splitters), beside the transistor runs of the same codes.
# Writes build/model-codes/model_codes.csv, the residuals for the datasheet's plot and
# doc/notes/model-codes.md.
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
run="$root/build/model-codes"
rm -rf "$run"
mkdir -p "$run"
bash "$root/benches/spiceinit.sh" "$run"
cd "$run"

# BLOCK RUNS AT 3.3 V
python3 "$root/benches/array_units.py" "$root/circuits/integrator.spice" > array_units.inc || exit 1
for part in paths comparator lag; do
  sed 's/^\.param vdd=2\.9$/.param vdd=3.3/' "$root/benches/mismatch_$part.sp" > "$part.sp"
  grep -q '^\.param vdd=3\.3$' "$part.sp" || { echo "no supply parameter in mismatch_$part.sp"; exit 1; }
  timeout 1200 ngspice -b "$part.sp" > "$part.log" 2>&1
  if [ $? -ne 0 ] || grep -q -E '^Error|[Tt]imestep too small|failed!' "$part.log"; then
    echo "$part run failed, see $run/$part.log"
    exit 1
  fi
done
cat paths.log comparator.log lag.log > figures.txt

# MODEL AT EVERY CODE
figure() {
  sed -n -E "s/^$2 = ([-+0-9.eE]+)\$/\\1/p" "$1" | tail -n 1
}

# Transistor residuals from the logs of make codes and of the channel bench where they are
# in build/, otherwise from their recorded tables: the code runs note and the model
# document's tt row.
recorded() {
  if [ "$1" = 31 ]; then
    sed -n -E 's/^\| tt \| ([-+0-9.]+) \|.*/\1/p' "$root/doc/model.md" | head -n 1
  else
    awk -F' *\\| *' -v code="$1" '$2 == code { print $6 }' "$root/doc/notes/code-runs.md"
  fi
}

transistor_residual() {
  local log=$root/build/tests/code_$1/run.log
  [ "$1" = 31 ] && log=$root/build/datasheet/channel-tt/spec/channel/tt/channel.log
  if [ -f "$log" ]; then
    figure "$log" residual_nc
  else
    recorded "$1"
  fi
}
mkdir -p residuals
echo "code,model_residual_nc,model_anodic_us,model_ended,transistor_residual_nc" > model_codes.csv
for code in $(seq 1 31); do
  if ! vvp -n "$root/build/model/cycle_tb.vvp" +figures=figures.txt +code=$code > "model_$code.log" 2>&1; then
    echo "model run at code $code failed, see $run/model_$code.log"
    exit 1
  fi
  residual=$(figure "model_$code.log" residual_nc)
  anodic=$(figure "model_$code.log" anodic_us)
  ended=$(figure "model_$code.log" comparator_ended)
  if [ -z "$residual" ] || [ -z "$anodic" ] || [ -z "$ended" ]; then
    echo "model run at code $code gave no figure, see $run/model_$code.log"
    exit 1
  fi
  transistors=""
  case $code in
    1|2|4|8|16|31)
      transistors=$(transistor_residual $code)
      if [ -z "$transistors" ]; then
        echo "no transistor residual for code $code"
        exit 1
      fi
      ;;
  esac
  echo "$code,$residual,$anodic,$ended,$transistors" >> model_codes.csv
  echo "code = $code residual_nc = $residual" >> residuals/model.txt
done

# NOTE
# The section on the missing term is kept from the note as it stands
kept=$(sed -n '/^## Missing term/,$p' "$root/doc/notes/model-codes.md" 2>/dev/null)
{
  echo "# Model residual at every code"
  echo
  echo "Written by \`make model-codes\` (benches/model_codes.sh) from its last run, and committed with it."
  echo
  echo "The channel model takes its parameters from the block runs of the output paths, the"
  echo "comparator and the integrator's lag at tt (3.3 V, 27 C), schematic splitters, no mismatch, trim 16, and runs one"
  echo "cycle at each code. The transistor column is the whole channel at the same corner and trim,"
  echo "from the runs of \`make codes\` at codes 1 to 16 (schematic splitters with the"
  echo "extracted bus wiring) and from the channel bench at code 31 (extracted splitter cores), taken from their"
  echo "logs in build/ where present and otherwise from the recorded code runs and the model document's tt row."
  echo "Codes without a transistor run are marked as not run."
  echo
  echo "| Code | Model residual (nC) | Model anodic (us) | Ended by comparator | Transistor residual (nC) | Model less transistors (pC) |"
  echo "|---|---|---|---|---|---|"
  tail -n +2 model_codes.csv | while IFS=, read -r code residual anodic ended transistors; do
    difference=""
    [ -n "$transistors" ] && difference=$(awk -v m="$residual" -v t="$transistors" 'BEGIN { printf "%+.1f", (m - t) * 1000 }')
    echo "| $code | $residual | $anodic | $ended | ${transistors:-not run} | $difference |"
  done
  echo
  echo "Run: \`make model-codes\` on commit $(git -C "$root" rev-parse --short HEAD), finished $(date -u '+%Y-%m-%d %H:%M') UTC."
  if [ -n "$kept" ]; then
    echo
    echo "$kept"
  fi
} > "$root/doc/notes/model-codes.md"
cat "$root/doc/notes/model-codes.md"
