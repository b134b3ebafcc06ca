#!/usr/bin/env bash
# Runs one own-test deck at tt in its own folder and passes on a PASS line.
# With --expect-fail the deck must stop with an error or print FAIL.
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
expect=pass
if [ "${1:-}" = "--expect-fail" ]; then
  expect=fail
  shift
fi
deck=$1
name=$(basename "$deck" .sp)
run="$root/build/tests/$name"
rm -rf "$run"
mkdir -p "$run"

# RUN FOLDER
bash "$root/benches/spiceinit.sh" "$run"
# ngspice lowers the case of model parameters, so the deck reaches the project
# through a link with a lower-case name rather than by its absolute path.
ln -s "$root" "$run/root"
sed "s|\$ROOT|./root|g" "$root/$deck" > "$run/run.sp"

cd "$run"
timeout 5400 ngspice -b run.sp > run.log 2>&1
status=$?
cat run.log | grep -E '^(PASS|FAIL)|= ' | tail -n 40

if [ "$expect" = fail ]; then
  if [ $status -ne 0 ] || grep -q '^FAIL' run.log || ! grep -q '^PASS' run.log \
     || grep -qE '^[Ee]rror|[Tt]imestep too small|aborted|failed!' run.log; then
    echo "PASS: $name fails as it must"
    exit 0
  fi
  echo "FAIL: $name passed on a garbled input"
  exit 1
fi
if [ $status -eq 0 ] && grep -q '^PASS' run.log && ! grep -q '^FAIL' run.log \
   && ! grep -qE '^[Ee]rror|no such vector|simulation interrupted|[Tt]imestep too small|aborted|failed!' run.log; then
  exit 0
fi
exit 1
