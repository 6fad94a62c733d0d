#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# run.sh    Sleep sequencer testbench in Icarus
# ------------------------------------------------------------------------------
# Usage: run.sh                    the testbench on the RTL, then on the gate netlist of the build
#        run.sh --rtl [RTL]        on the RTL alone (default rtl/sleep_sequencer.sv)
#        run.sh --gates NETLIST    on a Yosys netlist with the kit's functional models
#        run.sh --mutations        each patch in tests/cases/sequencer on a copy, which must fail
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
work=$root/build/sequencer/icarus.$$
mkdir -p "$work"
trap 'rm -rf "$work"' EXIT

kit_verilog=${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.ref/sky130_fd_sc_hd/verilog
for file in "$kit_verilog/primitives.v" "$kit_verilog/sky130_fd_sc_hd.v"; do
    [[ -f $file ]] || { echo "run.sh: $file not found" >&2; exit 2; }
done

# The RTL places the kit's delay cell, which its RTL runs take with its
# typical delay, because the kit's functional model has none.
rtl_models=("$root/tests/sequencer/delay_cell.v")
gate_models=(-DFUNCTIONAL -DUNIT_DELAY=#1 -DTB_GATES
             "$kit_verilog/primitives.v" "$kit_verilog/sky130_fd_sc_hd.v")

# Runs the testbench on one design file and returns 0 only on a clean closing line.
run_bench() {
    local design=$1 log=$2 status=0 closing
    shift 2
    iverilog -g2012 -Wall -Wno-timescale -o "$work/tb.vvp" -s tb_sleep_sequencer \
        "$@" "$root/tests/sequencer/tb_sleep_sequencer.sv" "$design" > "$log.compile" 2>&1 || {
        cat "$log.compile"; echo "does not compile"; return 2; }
    vvp -n "$work/tb.vvp" > "$log" 2>&1 || status=$?
    closing=$(grep -E '^[0-9]+ passed, [0-9]+ failed$' "$log" | tail -n 1 || true)
    echo "${closing:-no closing line}"
    [[ -n $closing && $status -eq 0 && $closing =~ ' 0 failed'$ ]]
}

# Runs one design and prints its failures and closing line.
run_one() {
    local name=$1 design=$2 status=0
    shift 2
    run_bench "$design" "$work/$name.log" "$@" > "$work/$name.closing" || status=$?
    grep -v -E '^[0-9]+ passed, [0-9]+ failed$' "$work/$name.log" 2>/dev/null || true
    echo "$name: $(cat "$work/$name.closing")"
    return $status
}

# Gate netlist of the build
# The macro benches simulate build/spice/sleep_sequencer.spice, which
# scripts/build_sequencer.sh writes from the same Yosys netlist, so both are
# rebuilt together when a source is newer.
build_gates() {
    local spice=$root/build/spice/sleep_sequencer.spice
    local netlist=$root/build/sequencer/sleep_sequencer.v
    local source
    for source in rtl/sleep_sequencer.sv scripts/build_sequencer.sh \
                  scripts/synth_sequencer.tcl scripts/verilog_to_spice.py; do
        if [[ ! -f $spice || ! -f $netlist || $root/$source -nt $spice || $root/$source -nt $netlist ]]; then
            "$root/scripts/build_sequencer.sh" "$spice" >&2 || return 1
            break
        fi
    done
    echo "$netlist"
}

case ${1:-} in
    "")
        status=0
        run_one rtl "$root/rtl/sleep_sequencer.sv" "${rtl_models[@]}" || status=1
        netlist=$(build_gates) || { echo "gates: netlist not built"; exit 1; }
        run_one gates "$netlist" "${gate_models[@]}" || status=1
        exit $status
        ;;
    --rtl)
        run_one rtl "$(realpath "${2:-$root/rtl/sleep_sequencer.sv}")" "${rtl_models[@]}"
        exit
        ;;
    --gates)
        [[ $# -eq 2 ]] || { echo "run.sh: --gates needs the netlist" >&2; exit 2; }
        run_one gates "$(realpath "$2")" "${gate_models[@]}"
        exit
        ;;
    --mutations)
        ;;
    *)
        echo "run.sh: unknown option $1" >&2
        exit 2
        ;;
esac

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
    closing=$(run_bench "$mutant" "$work/$name.log" "${rtl_models[@]}") || status=$?
    if [[ $status -eq 1 && $closing =~ ' '[1-9][0-9]*' failed'$ ]]; then
        echo "$name: caught ($closing)"
    else
        echo "$name: MISSED ($closing)"
        missed=$((missed + 1))
    fi
done
echo "mutants missed = $missed"
[[ $missed -eq 0 ]]
