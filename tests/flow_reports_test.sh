#!/usr/bin/env bash
set -u
cd "$(dirname "$0")/.."
expect_fail=0
if [ "$1" = --expect-fail ]; then
  expect_fail=1
  shift
fi
case_dir=tests/cases/$1
output=$(python3 flow/read_reports.py "$case_dir" "$case_dir" 2>&1)
status=$?
echo "$output"

if [ $expect_fail -eq 1 ]; then
  if [ $status -ne 0 ] && ! grep -q -E '^[a-z_]+ = ' <<< "$output"; then
    echo "PASS $1: refused, no figure"
    exit 0
  fi
  echo "FAIL $1: read without error"
  exit 1
fi

expected=$(printf 'setup_slack_ns = %s\nhold_slack_ns = %s\nviolations = %s' "$2" "$3" "$4")
if [ $status -eq 0 ] && [ "$(grep -E '^[a-z_]+ = ' <<< "$output")" = "$expected" ]; then
  echo "PASS $1"
  exit 0
fi
echo "FAIL $1: expected"
echo "$expected"
exit 1
