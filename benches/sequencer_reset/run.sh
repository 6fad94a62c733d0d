#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# run.sh    Sequencer reset test on the gate netlist
# ------------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
netlist=$("$root/scripts/sequencer_netlist.sh" sequencer_reset)
work=${SIGNOFF_DIR:-$root/build/sequencer/reset}
kit_verilog=${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.ref/sky130_fd_sc_hd/verilog
mkdir -p "$work"

# Kit models
for file in "$kit_verilog/primitives.v" "$kit_verilog/sky130_fd_sc_hd.v"; do
    [[ -f $file ]] || { echo "sequencer_reset: $file not found" >&2; exit 2; }
done

# Compile and run
iverilog -g2012 -Wall -Wno-timescale -DFUNCTIONAL -DUNIT_DELAY=#1 \
    -o "$work/reset.vvp" -s tb_sequencer_reset \
    "$kit_verilog/primitives.v" "$kit_verilog/sky130_fd_sc_hd.v" \
    "$root/benches/sequencer_reset/tb_sequencer_reset.sv" "$netlist" > "$work/compile.log" 2>&1 || {
    cat "$work/compile.log" >&2; echo "sequencer_reset: does not compile" >&2; exit 2; }
vvp -n "$work/reset.vvp" > "$work/reset.log" 2>&1 || {
    cat "$work/reset.log" >&2; echo "sequencer_reset: simulation failed" >&2; exit 2; }

# Figure
# Only the testbench's closing line carries the figure, so a run cut short prints none.
grep -q '^unknown_outputs = [0-9]*$' "$work/reset.log" || {
    cat "$work/reset.log" >&2; echo "sequencer_reset: no closing line" >&2; exit 2; }
cat "$work/reset.log"
