# ------------------------------------------------------------------------------
# config.mk    Sleep sequencer in the stock ORFS flow, sky130hd
# ------------------------------------------------------------------------------
# Read by run.sh, which sets SEQUENCER_ROOT, SEQUENCER_NETLIST and WORK_HOME.

export DESIGN_NAME     = sleep_sequencer
export DESIGN_NICKNAME = sleep_sequencer
export PLATFORM        = sky130hd

# Netlist
# The flow starts from the Yosys netlist that the macro benches simulate,
# which places the delay cell by hand.
export VERILOG_FILES       = $(SEQUENCER_ROOT)/rtl/sleep_sequencer.sv
export SYNTH_NETLIST_FILES = $(SEQUENCER_NETLIST)
export SDC_FILE            = $(SEQUENCER_ROOT)/flow/sleep_sequencer/constraint.sdc

# Corners
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES  = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Floorplan
export DIE_AREA         = 0 0 70 70
export CORE_AREA        = 10 10 60 60
export PLACE_DENSITY    = 0.45
export PRE_FLOORPLAN_TCL = $(SEQUENCER_ROOT)/flow/sleep_sequencer/keep_delay.tcl

# Run
export NUM_CORES          = 1
export SKIP_REPORT_METRICS = 1
