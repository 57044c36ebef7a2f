#!/usr/bin/env bash
# Trim logic through the stock OpenROAD flow
set -euo pipefail
cd "$(dirname "$0")/.."
root=$(pwd)
work=$root/build/flow
make_flow=(make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" PROJECT_ROOT="$root" NUM_CORES=2)

# Start from an empty work folder
rm -rf "$work"
mkdir -p "$work"

# Synthesis to the routed and filled design, on two cores
echo "run_flow: stock flow of $FLOW_HOME on sky130hd, log $work/flow.log"
if ! "${make_flow[@]}" finish > "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log"
    echo "run_flow: the flow failed" >&2
    exit 1
fi
echo "run_flow: flow done"

# Slack at both corners and violations, on the flow's own folders and Liberty files
flow_variable() {
    "${make_flow[@]}" --no-print-directory "print-$1" | sed -n "s/^$1: //p"
}
RESULTS_DIR=$(flow_variable RESULTS_DIR) REPORTS_DIR=$(flow_variable REPORTS_DIR) \
SLOW_LIB_FILES=$(flow_variable SLOW_LIB_FILES) FAST_LIB_FILES=$(flow_variable FAST_LIB_FILES) \
    openroad -no_init -no_splash -exit flow/report.tcl | tee "$work/report.log" | grep -v '^\[INFO'
