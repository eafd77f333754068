#!/usr/bin/env bash
# chop_ctrl through the kit's stock OpenROAD flow (sky130hd, $FLOW_HOME), from synthesis to the final report
# after detailed routing, in build/flow (no GDS: the flow's `make finish` adds it, about 12 s more); then each
# corner's slack (flow/sta.tcl) and the figures (measure/flow_figures.py). Prints exactly three lines:
#   setup_slack_ns = worst setup slack over the slow and fast corners, 5 % derate (ns)
#   hold_slack_ns = worst hold slack over the same (ns)
#   route_violations = DRC errors and antenna-violating nets left after detailed routing
# Exits non-zero, with the reason on stderr, when the flow fails or a report is missing or unreadable.
# Every step runs on one thread. Usage: bash flow/run.sh (make flow), from anywhere.
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=$root/build/flow
python=${PYTHON:-python3}

fail() { echo "flow/run.sh: $*" >&2; exit 1; }

[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not name the OpenROAD flow"
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"

# a fresh run each time: the flow's Makefile does not see a change of config.mk or of the SDC
rm -rf "$work"
mkdir -p "$work"
flow_make=(make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=1)

reports=$work/reports/sky130hd/chop_ctrl/base
logs=$work/logs/sky130hd/chop_ctrl/base

# the final report's log as the target: synthesis, floorplan, placement, clock tree, global and detailed
# routing, fill, then the final report (6_final.odb, OpenRCX parasitics in 6_final.spef, timing at both
# corners in 6_report.json); the flow's own output is in build/flow/make.log
if ! "${flow_make[@]}" "$logs/6_report.log" > "$work/make.log" 2>&1; then
    tail -n 20 "$work/make.log" >&2
    fail "the flow failed; its log is $work/make.log"
fi

# each corner's worst slack on the routed database, in the flow's environment
if ! "${flow_make[@]}" run RUN_SCRIPT="$root/flow/sta.tcl" RUN_LOG_NAME_STEM=flow_sta > "$work/sta.log" 2>&1; then
    tail -n 20 "$work/sta.log" >&2
    fail "timing the corners failed; its log is $work/sta.log"
fi

cd "$root"
"$python" measure/flow_figures.py "$reports/flow_slack.txt" "$logs/5_2_route.json" "$logs/6_report.json" \
    || fail "the flow's figures could not be read"
