#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# run.sh    Sleep sequencer bench around the macro model, Icarus
# ------------------------------------------------------------------------------
# Usage: run.sh [RTL [MODEL_DIR]]    default rtl/sleep_sequencer.sv and model/
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
rtl=$(realpath "${1:-$root/rtl/sleep_sequencer.sv}")
model=$(realpath "${2:-$root/model}")
work=${SIGNOFF_DIR:-$root/build/sequencer/bench}
mkdir -p "$work"

for file in "$rtl" "$model/zebret.sv" "$model/zebret_params_tt.svh"; do
    [[ -f $file ]] || { echo "sequencer: $file not found" >&2; exit 2; }
done

# Typical parameters
# The model includes its corner's parameters as zebret_params.svh, so the
# typical file is copied under that name into the run's own folder.
mkdir -p "$work/include"
cp "$model/zebret_params_tt.svh" "$work/include/zebret_params.svh"

# Compile and run
# The RTL places the kit's delay cell, which takes its typical delay here.
iverilog -g2012 -Wall -Wno-timescale -o "$work/sequencer.vvp" -s tb_sequencer \
    -I "$work/include" -I "$model" \
    "$root/tests/sequencer/delay_cell.v" "$model/zebret.sv" "$rtl" \
    "$root/benches/sequencer/tb_sequencer.sv" > "$work/compile.log" 2>&1 || {
    cat "$work/compile.log" >&2; echo "sequencer: does not compile" >&2; exit 2; }
vvp -n "$work/sequencer.vvp" > "$work/sequencer.log" 2>&1 || {
    cat "$work/sequencer.log" >&2; echo "sequencer: simulation failed" >&2; exit 2; }

# Figures
grep -q '^failures = [0-9]*$' "$work/sequencer.log" || {
    cat "$work/sequencer.log" >&2; echo "sequencer: no closing line" >&2; exit 2; }
grep -E '^(FAIL|checks = |failures = )' "$work/sequencer.log"
