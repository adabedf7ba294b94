#!/bin/sh
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
flow="make -C $FLOW_HOME DESIGN_CONFIG=$root/flow/config.mk WORK_HOME=$work PROJECT_ROOT=$root NUM_CORES=1"

rm -rf "$work"
mkdir -p "$work"

# the stock DRC deck asks for four threads
sed 's/^threads(4)$/threads(1)/' "$FLOW_HOME/platforms/sky130hd/drc/sky130hd.lydrc" > "$work/drc.lydrc"
grep -q '^threads(1)$' "$work/drc.lydrc" || { echo "flow: the DRC deck's thread count was not found" >&2; exit 1; }

if ! $flow KLAYOUT_DRC_FILE="$work/drc.lydrc" finish drc > "$work/flow.log" 2>&1; then
    tail -n 20 "$work/flow.log" >&2
    echo "flow: failed, see $work/flow.log" >&2
    exit 1
fi

if ! $flow FLOW_FIGURES="$work/figures.txt" RUN_SCRIPT="$root/flow/report.tcl" RUN_LOG_NAME_STEM=report run \
        > "$work/report.log" 2>&1; then
    tail -n 20 "$work/report.log" >&2
    echo "flow: report failed, see $work/report.log" >&2
    exit 1
fi
grep ' slack ' "$work/report.log"
cat "$work/figures.txt"
