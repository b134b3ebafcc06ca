#!/usr/bin/env bash
set -u
name=$1
log=$2

if [ ! -s "$log" ]; then
  echo "$log: missing or empty" >&2
  exit 1
fi
lines=$(grep -c -E "^$name *=" "$log")
value=$(sed -n -E "s/^$name = ([0-9]+)$/\1/p" "$log")
if [ "$lines" -ne 1 ] || [ -z "$value" ]; then
  echo "$log: no single '$name = N' line" >&2
  exit 1
fi
echo "$value"
