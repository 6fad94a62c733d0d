# ------------------------------------------------------------------------------
# synth_sequencer.tcl    Sleep sequencer synthesis to sky130_fd_sc_hd
# ------------------------------------------------------------------------------
# Run as: yosys -c scripts/synth_sequencer.tcl, with SYNTH_OUT set to the netlist
# to write (structural Verilog).

yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set netlist $::env(SYNTH_OUT)

# Cells kept out of the mapping
# The low-power cells carry extra supply pins and the probe cells are not logic.
set dont_use {sky130_fd_sc_hd__lpflow_* sky130_fd_sc_hd__probe_* sky130_fd_sc_hd__macro_*}
if {[info exists ::env(SYNTH_DONT_USE)]} {
    lappend dont_use {*}$::env(SYNTH_DONT_USE)
}
set dont_use_args {}
foreach cell $dont_use {
    lappend dont_use_args -dont_use $cell
}

# Elaboration
read_liberty -lib $liberty
read_slang rtl/sleep_sequencer.sv
hierarchy -check -top sleep_sequencer

# Generic synthesis
# The fsm pass is left out so that the state codes and the recovery of unused
# codes stay exactly as written.
synth -top sleep_sequencer -flatten -nofsm

# Technology mapping
dfflibmap -liberty $liberty {*}$dont_use_args
abc -liberty $liberty {*}$dont_use_args
opt_clean -purge

# Constants and port aliases
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
setundef -zero
insbuf -buf sky130_fd_sc_hd__buf_1 A X
opt_clean -purge

check -assert
stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec $netlist
