# Sleep sequencer testbench against planted bugs

## 1 Method

Each planted bug is a patch in tests/cases/sequencer/ that starts with a note saying it is a deliberate test bug. `tests/sequencer/run.sh --mutations` applies one patch at a time to a copy of rtl/sleep_sequencer.sv under build/sequencer/, runs tests/sequencer/tb_sleep_sequencer.sv on the copy with Icarus Verilog 13.0 (`iverilog -g2012`), and counts the bug as caught only when the testbench closes with one or more failures. The product RTL is never changed.

## 2 Results

The unchanged RTL gave `196 passed, 0 failed`. The table below lists each patch and the closing line of the testbench on the patched copy.

| Patch | Change | Closing line | Result |
|---|---|---|---|
| latch_never_cleared | the wake latch is not cleared on entry to RETAIN | 152 passed, 44 failed | caught |
| settle_15_cycles | SETTLE ends after 15 cycles | 173 passed, 23 failed | caught |
| sw_on_from_synchronised_latch | sw_on uses the synchronised latch instead of the latch | 175 passed, 21 failed | caught |
| unused_to_retain | unused state codes go to RETAIN instead of WAKE | 193 passed, 3 failed | caught |

The command closed with `mutants missed = 0`.

## 3 Gate-level run

`tests/sequencer/run.sh --gates build/sequencer/sleep_sequencer.v` ran the same testbench on the Yosys netlist from `scripts/build_sequencer.sh`, with the kit's functional Verilog models of sky130_fd_sc_hd (zero delay), and gave `196 passed, 0 failed`. The patches were not run at gate level.
