# ------------------------------------------------------------------------------
# keep_delay.tcl    Keeps the hand-placed SLEEP delay cell
# ------------------------------------------------------------------------------

# Buffer removal and resizing could take the delay cell out of the latch's
# set qualification, so it is marked before the first repair.
set delay_cell [[ord::get_db_block] findInst sleep_delay]
if { $delay_cell == "NULL" } {
  error "keep_delay: instance sleep_delay not found"
}
$delay_cell setDoNotTouch 1
