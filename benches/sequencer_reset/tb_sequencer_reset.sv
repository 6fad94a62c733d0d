// -----------------------------------------------------------------------------
// tb_sequencer_reset.sv    Unknown outputs of the gate netlist after reset
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module tb_sequencer_reset;

  localparam realtime PERIOD       = 100.0;
  localparam int      RESET_CYCLES = 4;
  localparam int      AWAKE_CYCLES = 8;
  localparam int      SLEEP_CYCLES = 40;

  // Every input starts unknown, and the kit's flip-flop models start unknown too
  logic clk   = 1'bx;
  logic rst_n = 1'bx;
  logic sleep = 1'bx;
  logic iso;
  logic reg_en;
  logic sw_on;
  logic ready;

  logic [3:0] outputs;
  logic [3:0] unknown = 4'b0000;
  int         samples = 0;
  bit         finished = 1'b0;

  sleep_sequencer dut (
    .clk    (clk),
    .rst_n  (rst_n),
    .sleep  (sleep),
    .iso    (iso),
    .reg_en (reg_en),
    .sw_on  (sw_on),
    .ready  (ready)
  );

  assign outputs = {iso, reg_en, sw_on, ready};

  // Sampling
  task automatic sample();
    for (int bit_index = 0; bit_index < 4; bit_index++)
      if (outputs[bit_index] === 1'bx || outputs[bit_index] === 1'bz)
        unknown[bit_index] = 1'b1;
    samples++;
  endtask

  task automatic cycles(input int count);
    repeat (count) begin
      #(PERIOD / 2) clk = 1'b1;
      #(PERIOD / 4) sample();
      #(PERIOD / 4) clk = 1'b0;
    end
  endtask

  // Sequence
  initial begin
    #(2 * PERIOD);
    $display("outputs before reset (iso reg_en sw_on ready) = %b", outputs);

    // Reset with the clock and SLEEP still unknown
    rst_n = 1'b0;
    #(PERIOD / 2) sample();

    // Reset with the clock running
    clk   = 1'b0;
    sleep = 1'b0;
    cycles(RESET_CYCLES);

    // Release, awake, then through a whole sleep entry
    #(PERIOD / 4) rst_n = 1'b1;
    cycles(AWAKE_CYCLES);
    sleep = 1'b1;
    cycles(SLEEP_CYCLES);
    sleep = 1'b0;
    cycles(AWAKE_CYCLES);

    finished = 1'b1;
    $display("samples = %0d", samples);
    $display("unknown outputs (iso reg_en sw_on ready) = %b", unknown);
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
