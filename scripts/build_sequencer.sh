#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# build_sequencer.sh    Sleep sequencer netlist of kit cells
# ------------------------------------------------------------------------------
set -euo pipefail

output=${1:?usage: build_sequencer.sh OUTPUT.spice}
root=$(cd "$(dirname "$0")/.." && pwd)
kit=${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.ref/sky130_fd_sc_hd
work=$root/build/sequencer

cd "$root"
mkdir -p "$work" "$(dirname "$output")"
rm -f "$work/sleep_sequencer.v" "$output"

# Liberty cells without a kit subcircuit
liberty=$kit/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
spice=$kit/spice/sky130_fd_sc_hd.spice
for file in "$liberty" "$spice"; do
    [[ -f $file ]] || { echo "build_sequencer: $file not found" >&2; exit 1; }
done
SYNTH_DONT_USE=$(comm -23 \
    <(sed -n 's/^ *cell *( *"\{0,1\}\([A-Za-z0-9_]*\)"\{0,1\} *).*/\1/p' "$liberty" | sort -u) \
    <(awk 'tolower($1) == ".subckt" { print $2 }' "$spice" | sort -u) | tr '\n' ' ')
export SYNTH_DONT_USE

# Synthesis
export TMPDIR=${TMPDIR:-/tmp}
if ! SYNTH_OUT=$work/sleep_sequencer.v yosys -q -l "$work/yosys.log" -c scripts/synth_sequencer.tcl; then
    echo "build_sequencer: yosys failed, see $work/yosys.log" >&2
    exit 1
fi

# SPICE subcircuit
# The wake latch must stay a flip-flop with asynchronous set, so the writer
# refuses a netlist where it is not.
python3 scripts/verilog_to_spice.py "$work/sleep_sequencer.v" "$output" \
    --kit-spice "$spice" \
    --module sleep_sequencer \
    --ports VDD VSS CLK=clk RST_N=rst_n SLEEP=sleep iso reg_en sw_on READY=ready \
    --origin "rtl/sleep_sequencer.sv by scripts/synth_sequencer.tcl (Yosys, sky130_fd_sc_hd tt 1v80)" \
    --async-set wake_latch
