#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# run.sh    Sleep sequencer through the stock ORFS flow
# ------------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
here=$root/flow/sleep_sequencer
work=${SIGNOFF_DIR:-$root/build/sequencer/flow}
netlist=$("$root/scripts/sequencer_netlist.sh" sequencer_flow)
flow=${FLOW_HOME:?FLOW_HOME is not set}
mkdir -p "$work"

[[ -f $flow/Makefile ]] || { echo "sequencer_flow: $flow/Makefile not found" >&2; exit 2; }

# Flow to a routed layout
orfs=(make --no-print-directory -C "$flow" DESIGN_CONFIG="$here/config.mk" WORK_HOME="$work/orfs"
      SEQUENCER_ROOT="$root" SEQUENCER_NETLIST="$netlist")
if ! "${orfs[@]}" finish > "$work/flow.log" 2>&1; then
    tail -40 "$work/flow.log" >&2
    echo "sequencer_flow: the flow failed, see $work/flow.log" >&2
    exit 1
fi

# Reports
results=$work/orfs/results/sky130hd/sleep_sequencer/base
logs=$work/orfs/logs/sky130hd/sleep_sequencer/base
export SEQUENCER_RESULTS=$results SEQUENCER_SLOW_LIB SEQUENCER_FAST_LIB
SEQUENCER_SLOW_LIB=$(sed -n 's/^export SLOW_LIB_FILES *= *//p' "$here/config.mk" | sed "s|\$(PDK_ROOT)|$PDK_ROOT|")
SEQUENCER_FAST_LIB=$(sed -n 's/^export FAST_LIB_FILES *= *//p' "$here/config.mk" | sed "s|\$(PDK_ROOT)|$PDK_ROOT|")
if ! openroad -no_init -exit "$here/report.tcl" > "$work/report.log" 2>&1; then
    cat "$work/report.log" >&2
    echo "sequencer_flow: the timing report failed" >&2
    exit 1
fi

# Figures
# The detailed router logs its violation count after every pass, so the last
# count is the routed layout's.
violations=$(sed -n 's/.*Number of violations = \([0-9]*\).*/\1/p' "$logs/5_2_route.log" | tail -n 1)
[[ -n $violations ]] || { echo "sequencer_flow: no violation count in $logs/5_2_route.log" >&2; exit 1; }
setup=$(sed -n 's/^setup_slack_ns = \(-\{0,1\}[0-9.]*\)$/\1/p' "$work/report.log")
hold=$(sed -n 's/^hold_slack_ns = \(-\{0,1\}[0-9.]*\)$/\1/p' "$work/report.log")
delay_cells=$(sed -n 's/^delay_cells = \([0-9]*\)$/\1/p' "$work/report.log")
[[ -n $setup && -n $hold && -n $delay_cells ]] || {
    cat "$work/report.log" >&2; echo "sequencer_flow: slack not read from the report" >&2; exit 1; }
[[ $delay_cells -eq 1 ]] || { echo "sequencer_flow: the delay cell sleep_delay was not kept" >&2; exit 1; }

grep -E '^(cells|delay_cells|setup_slack_(slow|fast)_ns|hold_slack_(slow|fast)_ns) = ' "$work/report.log"
echo "drc_violations = $violations"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
