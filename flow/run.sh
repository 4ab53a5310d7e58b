#!/usr/bin/env bash
# Tintap control logic flow
#
# Usage: flow/run.sh [FOLDER]
# Takes tintap_ctrl through the stock ORFS flow on ihp-sg13g2 in FOLDER
# (default: $SIGNOFF_DIR/flow, else build/flow), prints the slack of each corner,
# the detailed-route violations and the reset test of the final netlist.
# NUM_CORES sets the flow's threads (default 2).

set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
if [ -n "${1:-}" ]; then
    folder=$1
elif [ -n "${SIGNOFF_DIR:-}" ]; then
    folder=$SIGNOFF_DIR/flow
else
    folder=build/flow
fi
folder=$(realpath -m "$folder")
cores=${NUM_CORES:-2}
work=$folder/orfs
design=ihp-sg13g2/tintap_ctrl/base

# Start from an empty work folder
rm -rf "$work"
mkdir -p "$work"

# Run the flow to its final report
echo "flow: tintap_ctrl through ORFS on ihp-sg13g2 in $work with $cores cores"
start=$(date +%s)
if ! make -C "$FLOW_HOME" \
        DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" \
        TINTAP_ROOT="$root" \
        TINTAP_SDC="$root/flow/constraint.sdc" \
        NUM_CORES="$cores" \
        finish > "$folder/flow.log" 2>&1; then
    tail -40 "$folder/flow.log" >&2
    echo "flow: the flow failed, see $folder/flow.log" >&2
    exit 1
fi
echo "flow: finished in $(( $(date +%s) - start )) s"

# Read the slacks and violations from the flow's reports
python3 scripts/flow_figures.py "$work/reports/$design" "$work/logs/$design"

# Run the reset test on the final netlist
bash scripts/reset_test.sh "$folder/reset" "$work/results/$design/6_final.v"
