#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# sequencer_netlist.sh    Path of the built sequencer netlist, if current
# ------------------------------------------------------------------------------
# Usage: sequencer_netlist.sh BENCH
# A stale netlist is refused rather than rebuilt, because the macro benches
# simulate the one that the build wrote.
set -euo pipefail

bench=${1:?the calling bench}
root=$(cd "$(dirname "$0")/.." && pwd)
netlist=$root/build/sequencer/sleep_sequencer.v

[[ -f $netlist ]] || { echo "$bench: $netlist not found (make build)" >&2; exit 2; }
for source in rtl/sleep_sequencer.sv scripts/build_sequencer.sh scripts/synth_sequencer.tcl; do
    if [[ $root/$source -nt $netlist ]]; then
        echo "$bench: $netlist is older than $source (make build)" >&2
        exit 2
    fi
done
echo "$netlist"
