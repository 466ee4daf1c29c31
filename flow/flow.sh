#!/usr/bin/env bash
# The sequencer through the stock OpenROAD flow on sky130hd; prints setup_slack_ns, hold_slack_ns and
# route_violations for the `flow` command bench. Outputs go to build/flow/.
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow

fail() { echo "flow: $*" >&2; exit 1; }
: "${FLOW_HOME:?FLOW_HOME must point at the ORFS flow}"
: "${PDK_ROOT:?PDK_ROOT must point at the kit}"

# Fresh run, at most 4 threads
rm -rf "$work"
mkdir -p "$work"
orfs=(make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" PROJECT_ROOT="$root"
      NUM_CORES=4)
if ! "${orfs[@]}" finish > "$work/flow.log" 2>&1; then
    tail -30 "$work/flow.log" >&2
    fail "the ORFS flow failed (build/flow/flow.log)"
fi

# Timing and antennas on the routed layout, with the flow's own settings (flow/report.tcl)
report=$work/timing.rpt
if ! FLOW_REPORT=$report "${orfs[@]}" run RUN_SCRIPT="$root/flow/report.tcl" RUN_LOG_NAME_STEM=7_report \
     > "$work/report.log" 2>&1; then
    tail -30 "$work/report.log" >&2
    fail "the timing report failed (build/flow/report.log)"
fi

# Worst of both corners, and the router's and antenna violations
reports=$work/reports/sky130hd/sequencer/base
python3 "$root/flow/figures.py" "$report" "$reports/5_route_drc.rpt" "$work/logs/sky130hd/sequencer/base/5_2_route.log"
