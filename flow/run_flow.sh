#!/bin/sh
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-build/flow}
case $work in
  /*) ;;
  *) work=$PWD/$work ;;
esac
: "${FLOW_HOME:?FLOW_HOME must point to OpenROAD-flow-scripts}"

rm -rf "$work"
mkdir -p "$work"

# Every stage's output stays under WORK_HOME, and the full log beside it.
# The flow runs without the job server and -k of a calling make, since its rules expect
# one job at a time.
if ! env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" > "$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log" >&2
  echo "flow failed, see $work/flow.log" >&2
  exit 1
fi

python3 "$root/flow/flow_report.py" "$work"
