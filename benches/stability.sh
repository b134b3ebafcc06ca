#!/usr/bin/env bash
# Loop stability of the integrator and both boosters at the corner that signoff
# sets, one deck each. Prints integrator_pm_deg and booster_pm_deg, the worse of
# the two boosters.
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
cd "$SIGNOFF_DIR"
bash "$root/benches/spiceinit.sh" .

status=0
declare -A margin
for deck in loop_booster_n loop_booster_p stability_integrator; do
  bash "$root/benches/corner_deck.sh" "$root/benches/$deck.sp" "$deck.sp"
  timeout 1200 ngspice -b "$deck.sp" > "$deck.log" 2>&1
  figure=$(sed -n -E "s/^pm_deg = ([-0-9.eE+]+)$/\1/p" "$deck.log")
  if [ "$(echo "$figure" | grep -c .)" -ne 1 ]; then
    echo "stability deck $deck: no single figure, see $SIGNOFF_DIR/$deck.log"
    status=1
  else
    margin[$deck]=$figure
  fi
done
[ $status -eq 0 ] || exit 1

python3 - "${margin[loop_booster_n]}" "${margin[loop_booster_p]}" "${margin[stability_integrator]}" <<'PYTHON'
import sys
booster_n, booster_p, integrator = map(float, sys.argv[1:])
print(f"integrator_pm_deg = {integrator:g}")
print(f"booster_pm_deg = {min(booster_n, booster_p):g}")
PYTHON
