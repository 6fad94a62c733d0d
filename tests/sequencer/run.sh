#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# run.sh    Sleep sequencer testbench in Icarus
# ------------------------------------------------------------------------------
# Usage: run.sh [RTL]              the testbench on RTL (default rtl/sleep_sequencer.sv)
#        run.sh --gates NETLIST     on the Yosys netlist with the kit's functional models
#        run.sh --mutations         each patch in tests/cases/sequencer on a copy, which must fail
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
work=$root/build/sequencer/icarus.$$
mkdir -p "$work"
trap 'rm -rf "$work"' EXIT

kit_verilog=${PDK_ROOT:-/opt/pdk}/sky130A/libs.ref/sky130_fd_sc_hd/verilog
gate_models=()

# Runs the testbench on one design file and returns 0 only on a clean closing line.
run_bench() {
    local rtl=$1 log=$2 status=0 closing
    iverilog -g2012 -Wall -Wno-timescale -o "$work/tb.vvp" -s tb_sleep_sequencer \
        "${gate_models[@]}" "$root/tests/sequencer/tb_sleep_sequencer.sv" "$rtl" || return 2
    vvp -n "$work/tb.vvp" > "$log" 2>&1 || status=$?
    closing=$(grep -E '^[0-9]+ passed, [0-9]+ failed$' "$log" | tail -n 1 || true)
    echo "${closing:-no closing line}"
    [[ -n $closing && $status -eq 0 && $closing =~ ' 0 failed'$ ]]
}

if [[ ${1:-} == --gates ]]; then
    gate_models=(-DFUNCTIONAL -DUNIT_DELAY=#0 "$kit_verilog/primitives.v" "$kit_verilog/sky130_fd_sc_hd.v")
    shift
    [[ $# -eq 1 ]] || { echo "run.sh: --gates needs the netlist" >&2; exit 2; }
fi

if [[ ${1:-} != --mutations ]]; then
    rtl=$(realpath "${1:-$root/rtl/sleep_sequencer.sv}")
    status=0
    run_bench "$rtl" "$work/tb.log" > "$work/closing" || status=$?
    grep -v -E '^[0-9]+ passed, [0-9]+ failed$' "$work/tb.log" || true
    cat "$work/closing"
    exit $status
fi

# Mutations
# A mutant that does not compile or crashes proves nothing, so it counts as missed.
missed=0
for patch_file in "$root"/tests/cases/sequencer/*.patch; do
    name=$(basename "$patch_file" .patch)
    mutant=$work/$name.sv
    if ! patch -s -o "$mutant" "$root/rtl/sleep_sequencer.sv" "$patch_file"; then
        echo "$name: patch does not apply"
        missed=$((missed + 1))
        continue
    fi
    status=0
    closing=$(run_bench "$mutant" "$work/$name.log") || status=$?
    if [[ $status -eq 1 && $closing =~ ' '[1-9][0-9]*' failed'$ ]]; then
        echo "$name: caught ($closing)"
    else
        echo "$name: MISSED ($closing)"
        missed=$((missed + 1))
    fi
done
echo "mutants missed = $missed"
[[ $missed -eq 0 ]]
