#!/usr/bin/env bash
# The whole channel on transistors through one hold stage.
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
cd "$SIGNOFF_DIR"
bash "$root/benches/channel_deck.sh" hold || exit 1

# A start voltage or stop time given with --at comes in the header, ahead of the
# deck's own default, which would otherwise win
for name in start_mv tstop; do
  value=$(printenv "SIGNOFF_${name^^}")
  if [ -n "$value" ]; then
    sed -i "s/^\.param $name=.*/.param $name=$value/" hold.sp
  fi
done

timeout 6000 ngspice -b hold.sp > hold.log 2>&1
if [ $? -ne 0 ] || grep -q -E '^Error|[Tt]imestep too small|failed!|[Tt]ransient op|source stepping failed' hold.log; then
  echo "hold run failed, see $SIGNOFF_DIR/hold.log"
  exit 1
fi
grep -E '^[a-z][a-z0-9_]* = [-+0-9.eE]+$' hold.log
