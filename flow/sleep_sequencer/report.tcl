# ------------------------------------------------------------------------------
# report.tcl    Routed sequencer slack at slow and fast, derated
# ------------------------------------------------------------------------------

set results $::env(SEQUENCER_RESULTS)
set corners {slow fast}

# Design at both corners
define_corners {*}$corners
read_liberty -corner slow $::env(SEQUENCER_SLOW_LIB)
read_liberty -corner fast $::env(SEQUENCER_FAST_LIB)
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
foreach corner $corners {
  read_spef -corner $corner $results/6_final.spef
}
set_propagated_clock [all_clocks]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Cells and the delay cell
set block [ord::get_db_block]
set cells 0
set delay_cells 0
foreach inst [$block getInsts] {
  set master [[$inst getMaster] getName]
  if { [string match sky130_fd_sc_hd__dlygate4sd3_1 $master] && [$inst getName] == "sleep_delay" } {
    incr delay_cells
  }
  if { ![string match {sky130_fd_sc_hd__fill*} $master] && ![string match {sky130_fd_sc_hd__tap*} $master]
       && ![string match {sky130_fd_sc_hd__decap*} $master] } {
    incr cells
  }
}
puts "cells = $cells"
puts "delay_cells = $delay_cells"

# Unconstrained paths would leave a slack of infinity, which is refused
report_checks -unconstrained -format end -digits 3 -path_delay min_max
set setup {}
set hold {}
foreach corner $corners {
  set corner_setup [sta::worst_slack -corner $corner -max]
  set corner_hold  [sta::worst_slack -corner $corner -min]
  if { abs($corner_setup) > 1e6 || abs($corner_hold) > 1e6 } {
    error "report: no constrained path at $corner"
  }
  puts [format "setup_slack_%s_ns = %.3f" $corner $corner_setup]
  puts [format "hold_slack_%s_ns = %.3f" $corner $corner_hold]
  lappend setup $corner_setup
  lappend hold $corner_hold
}
puts [format "setup_slack_ns = %.3f" [tcl::mathfunc::min {*}$setup]]
puts [format "hold_slack_ns = %.3f" [tcl::mathfunc::min {*}$hold]]
