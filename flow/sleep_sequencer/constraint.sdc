# ------------------------------------------------------------------------------
# constraint.sdc    Sleep sequencer constraints, 10 MHz
# ------------------------------------------------------------------------------

current_design sleep_sequencer

set period 100.0

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# SLEEP and RST_N are asynchronous to CLK, so they get a fifth of the period
# as a nominal budget, and the outputs drive the macro's rails and isolation.
set_input_delay  [expr {0.2 * $period}] -clock clk [get_ports {sleep rst_n}]
set_output_delay [expr {0.2 * $period}] -clock clk [get_ports {iso reg_en sw_on ready}]
set_load 0.02 [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {sleep rst_n}]
