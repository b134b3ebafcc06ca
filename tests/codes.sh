#!/usr/bin/env bash
set -u
cd "$(dirname "$0")/.."
mkdir -p build/tests
note=doc/notes/code-runs.md
codes=(1 2 4 8 16)

run_code() {
  local code=$1
  /usr/bin/time -f "%U" -o "build/tests/code_$code.cpu" \
    bash tests/ngspice.sh "tests/code_$code.sp" > "build/tests/code_$code.out" 2>&1
  echo $? > "build/tests/code_$code.status"
}
export -f run_code
printf '%s\n' "${codes[@]}" | xargs -P "${CODE_JOBS:-2}" -I{} bash -c 'run_code {}'

# FIGURES
figure() {
  local value
  value=$(grep -E "^$2 = " "build/tests/$1/run.log" 2>/dev/null | tail -n 1 | sed 's/.* = //')
  echo "${value:-missing}"
}

failed=0
{
  echo "# Whole-channel runs at codes 1 to 16"
  echo
  echo "Written by \`make codes\` (tests/codes.sh) from its last run, and committed with it."
  echo
  echo "The whole channel runs one cycle at each code with the typical trim, on the"
  echo "transistor schematics at tt (3.3 V, 27 C) with no mismatch. Each run passes"
  echo "through the code check: an OUT swing of 0.8 V to 1.0 V, an anodic phase of"
  echo "100 us +- 15 us ended by the comparator, and a residual within 20 pC plus 3 %"
  echo "of the cathodic charge."
  echo
  echo "| Code | Cathodic (nC) | Anodic (us) | Swing (V) | Residual (nC) | Bound (nC) | Verdict | CPU (min) |"
  echo "|---|---|---|---|---|---|---|---|"
  for code in "${codes[@]}"; do
    log="build/tests/code_$code/run.log"
    verdict=FAIL
    if [ "$(cat "build/tests/code_$code.status" 2>/dev/null)" = 0 ]; then
      verdict=PASS
    else
      failed=$((failed + 1))
    fi
    cpu=$(cat "build/tests/code_$code.cpu" 2>/dev/null | tail -n 1)
    cpu=$(awk -v s="${cpu:-0}" 'BEGIN { printf "%.1f", s / 60 }')
    echo "| $code | $(figure code_$code cathodic_nc) | $(figure code_$code anodic_us) |" \
         "$(figure code_$code out_swing_v) | $(figure code_$code residual_nc) |" \
         "$(figure code_$code residual_bound_nc) | $verdict | $cpu |"
  done
  echo
  echo "Run: \`make codes\` on commit $(git rev-parse --short HEAD)$(git diff --quiet HEAD -- circuits rtl benches tests || echo ' with uncommitted changes'), finished $(date -u '+%Y-%m-%d %H:%M UTC')."
} > "$note"
cat "$note"
echo "$((${#codes[@]} - failed)) passed, $failed failed"
[ "$failed" -eq 0 ]
