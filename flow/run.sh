#!/usr/bin/env bash
set -u
if [ $# -ne 1 ]; then
  echo "usage: flow/run.sh WORK_HOME" >&2
  exit 2
fi
flow=$(cd "$(dirname "$0")" && pwd)
work=$(realpath -m "$1")
root=$(dirname "$flow")
case "$work/" in
  "$root"/build/*) ;;
  "$root"/*)
    echo "flow/run.sh: WORK_HOME must lie outside the source tree or under build/" >&2
    exit 2
    ;;
esac
mkdir -p "$work"

# FLOW
# Earlier results are removed first, because make would otherwise keep them. One thread, so
# that the flow never takes more than its share of the machine.
for folder in logs objects reports results; do
  rm -rf "$work/$folder/ihp-sg13g2/sequencer"
done
TIMEFORMAT='flow CPU time %U s user, %S s system, %R s elapsed'
{ time make -C "$FLOW_HOME" DESIGN_CONFIG="$flow/config.mk" WORK_HOME="$work" NUM_CORES=1 \
    > "$work/flow.log" 2>&1; } 2> "$work/flow_time.txt"
status=$?
cat "$work/flow_time.txt"
if [ $status -ne 0 ]; then
  echo "flow failed, see $work/flow.log" >&2
  exit 1
fi

# REPORTS
base=ihp-sg13g2/sequencer/base
python3 "$flow/read_reports.py" "$work/reports/$base" "$work/logs/$base"
