#!/usr/bin/env bash
# Loop stability of the integrator and both boosters, one deck each, at the
# corner that signoff sets. Prints integrator_pm_deg and booster_pm_deg.
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
cd "$SIGNOFF_DIR"
bash "$root/benches/spiceinit.sh" .

status=0
for part in booster integrator; do
  bash "$root/benches/corner_deck.sh" "$root/benches/stability_$part.sp" "stability_$part.sp"
  timeout 1200 ngspice -b "stability_$part.sp" > "stability_$part.log" 2>&1
  figure=$(grep -E "^${part}_pm_deg = [-0-9.eE+]+$" "stability_$part.log")
  if [ $? -ne 0 ] || [ -z "$figure" ]; then
    echo "stability of the $part loop: no figure, see $SIGNOFF_DIR/stability_$part.log"
    status=1
  else
    echo "$figure"
  fi
done
exit $status
