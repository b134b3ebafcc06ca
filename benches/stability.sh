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
  figure=$(sed -n -E "s/^(${part}_)?pm_deg = ([-0-9.eE+]+)$/\2/p" "stability_$part.log")
  if [ "$(echo "$figure" | grep -c .)" -ne 1 ]; then
    echo "stability of the $part loop: no single figure, see $SIGNOFF_DIR/stability_$part.log"
    status=1
  else
    echo "${part}_pm_deg = $figure"
  fi
done
exit $status
