#!/usr/bin/env bash
# Runs the stock ORFS flow on the control logic and prints its slack and routing figures.
# Usage: flow/run.sh [BUILD_FOLDER], default build/flow
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${1:-$root/build/flow}")
: "${FLOW_HOME:?is not set}"
: "${PDK_ROOT:?is not set}"

# Every run starts afresh, and make runs in the build folder, so that nothing is written
# under FLOW_HOME.
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results" "$work/figures.log"
mkdir -p "$work"
orfs=(make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work")

if ! "${orfs[@]}" finish > "$work/flow.log" 2>&1; then
    echo "flow/run.sh: the flow failed, see $work/flow.log" >&2
    tail -n 20 "$work/flow.log" >&2
    exit 1
fi

# The figures script prints its three lines last, once every one has been read.
if ! "${orfs[@]}" run RUN_SCRIPT="$root/flow/figures.tcl" RUN_LOG_NAME_STEM=7_figures > "$work/figures.log" 2>&1; then
    echo "flow/run.sh: the figures script failed, see $work/figures.log" >&2
    tail -n 20 "$work/figures.log" >&2
    exit 1
fi
figures=$(grep -E '^(setup_slack_ns|hold_slack_ns) = -?[0-9]+\.[0-9]+$|^violations = [0-9]+$' "$work/figures.log" || true)
if [ "$(printf '%s\n' "$figures" | cut -d' ' -f1 | sort -u | wc -l)" -ne 3 ] || [ "$(printf '%s\n' "$figures" | wc -l)" -ne 3 ]; then
    echo "flow/run.sh: the figures could not be read, see $work/figures.log" >&2
    exit 1
fi
printf '%s\n' "$figures"
