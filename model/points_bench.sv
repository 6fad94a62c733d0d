// -----------------------------------------------------------------------------
// points_bench.sv    Model rails at listed codes and supplies
// -----------------------------------------------------------------------------

`timescale 1ns/1ps

module points_bench;

  real        vdd = 1.8;
  logic [3:0] trim_sl = 4'd8;
  logic [3:0] trim_vm = 4'd8;
  logic       iso = 1'b1, reg_en = 1'b1, sw_on = 1'b1;
  real        vm, vsl, idd_ua, iref_ua;
  logic       loops_ready;

  zebret_model dut (.*);

  integer file, count, code_sl, code_vm, index;
  real    supply, hold_us;
  string  points;

  initial begin
    if (!$value$plusargs("points=%s", points)) $fatal(1, "no +points file");
    if (!$value$plusargs("hold_us=%f", hold_us)) hold_us = 20.0;
    file = $fopen(points, "r");
    if (file == 0) $fatal(1, "cannot open %s", points);

    // enter sleep once the loops are ready
    vdd = dut.VDD_NOMINAL;
    wait (loops_ready === 1'b1);
    sw_on = 1'b0;

    index = 0;
    while (!$feof(file)) begin
      count = $fscanf(file, "%d %d %f\n", code_sl, code_vm, supply);
      if (count != 3) $fatal(1, "garbled point %0d", index);
      trim_sl = code_sl[3:0];
      trim_vm = code_vm[3:0];
      vdd     = supply;
      #(hold_us * 1000.0);
      $display("point %0d %0d %0d %.9f %.9f", index, code_sl, code_vm, vm, vsl);
      index = index + 1;
    end
    $fclose(file);
    $finish;
  end

endmodule
