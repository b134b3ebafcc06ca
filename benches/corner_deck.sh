#!/usr/bin/env bash
set -eu

# DECK $1 AS $2 FOR THIS CORNER
# The header and netlist from signoff replace the deck's own models, cells,
# temperature and supply.
{
  head -n 1 "$1"
  echo ".include $SIGNOFF_HEADER"
  echo ".include $SIGNOFF_NETLIST"
  tail -n +2 "$1" | grep -v -E '^\.(lib|temp) |^\.include circuits/|^\.param vdd='
} > "$2"
