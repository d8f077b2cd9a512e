#!/bin/bash
# Runs the sequencer through the stock OpenROAD flow and prints its routing violations and worst slacks
# usage: flow/run.sh [WORK_DIR], or with SIGNOFF_DIR set
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
export FLOW_HOME="${FLOW_HOME:-/opt/orfs/flow}"
export PDK_ROOT="${PDK_ROOT:-/opt/pdk}"
cores="${NUM_CORES:-2}"

work="${1:-${SIGNOFF_DIR:-}}"
if [ -z "$work" ]; then
  echo "flow: give a work folder or set SIGNOFF_DIR" >&2
  exit 2
fi
work=$(realpath -m "$work")
flow_home=$(realpath -e "$FLOW_HOME")
case "$work/" in
  "$flow_home"/*) echo "flow: the work folder must lie outside $flow_home" >&2; exit 2 ;;
esac
mkdir -p "$work"

# tools
for tool in make time yosys openroad klayout python3; do
  type -P "$tool" > /dev/null || { echo "flow: $tool is missing" >&2; exit 1; }
done
test -f "$FLOW_HOME/Makefile" || { echo "flow: no ORFS Makefile under $FLOW_HOME" >&2; exit 1; }

# Start from an empty folder each time, because make keeps the earlier steps when only the configuration changed.
orfs="$work/orfs"
rm -rf "$orfs"
mkdir -p "$orfs"

started=$(date +%s)
if ! make --no-print-directory -C "$orfs" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$orfs" NUM_CORES="$cores" finish > "$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  echo "flow: the OpenROAD flow failed, see $work/flow.log" >&2
  exit 1
fi
echo "flow: finished in $(( $(date +%s) - started )) s, log in $work/flow.log"

design=ihp-sg13g2/sequencer/base
python3 "$root/tools/flow_report.py" \
  --route-log "$orfs/logs/$design/5_2_route.log" \
  --drc-report "$orfs/reports/$design/5_route_drc.rpt" \
  --timing-report "$orfs/reports/$design/6_corners.rpt"
