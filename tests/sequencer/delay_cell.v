// -----------------------------------------------------------------------------
// delay_cell.v    Kit delay cell with its delay, for RTL runs
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module sky130_fd_sc_hd__dlygate4sd3_1 (
  output X,
  input  A
);

  // The continuous assignment is inertial, so a pulse shorter than the delay
  // is swallowed as the cell's slow inner stage swallows it.
  assign #0.5 X = A;

endmodule
