#!/usr/bin/env bash
# Writes benches/$1.sp as $1.sp in the current run folder, for the corner that signoff sets.
set -eu
root=$(cd "$(dirname "$0")/.." && pwd)
name=$1
bash "$root/benches/spiceinit.sh" .
# ngspice lowers the case of model parameters, so d_cosim reaches the project
# through a link with a lower-case name rather than by its absolute path.
ln -sfn "$root" root

# stim_channel.spice is the top level and no cell, so it stays in the deck.
sed -e 's|^\.include circuits/stim_channel\.spice|.include root/circuits/stim_channel.spice|' \
    -e 's|\$ROOT|./root|g' "$root/benches/$name.sp" > "${name}_source.sp"
bash "$root/benches/corner_deck.sh" "${name}_source.sp" "$name.sp"
