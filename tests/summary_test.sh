#!/usr/bin/env bash
set -u
cd "$(dirname "$0")/.."
if [ "$1" = --expect-fail ]; then
  if value=$(bash benches/summary.sh "$3" "tests/cases/$2"); then
    echo "FAIL $2: read as $value"
    exit 1
  fi
  echo "PASS $2: refused"
  exit 0
fi
value=$(bash benches/summary.sh "$2" "tests/cases/$1")
if [ $? -eq 0 ] && [ "$value" = "$3" ]; then
  echo "PASS $1: $2 = $value"
  exit 0
fi
echo "FAIL $1: expected $2 = $3, read '$value'"
exit 1
