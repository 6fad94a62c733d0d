// -----------------------------------------------------------------------------
// tb_sleep_sequencer.sv    Self-checking sleep sequencer testbench
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module tb_sleep_sequencer;

  localparam logic [2:0] ACTIVE  = 3'b000;
  localparam logic [2:0] ISOLATE = 3'b001;
  localparam logic [2:0] SETTLE  = 3'b011;
  localparam logic [2:0] WAKE    = 3'b010;
  localparam logic [2:0] RETAIN  = 3'b110;

  // Outputs in the order iso, reg_en, sw_on, ready
  localparam logic [3:0] OUT_ACTIVE  = 4'b0011;
  localparam logic [3:0] OUT_ISOLATE = 4'b1010;
  localparam logic [3:0] OUT_SETTLE  = 4'b1110;
  localparam logic [3:0] OUT_WAKE    = 4'b1110;
  localparam logic [3:0] OUT_RETAIN  = 4'b1100;
  localparam logic [3:0] OUT_WAKING  = 4'b1110;

  localparam realtime PERIOD    = 100.0;
  localparam int      MAX_TRACE = 4096;

  // Response to SLEEP, after the delay cell and the unit delay of the
  // kit's flip-flop models in the gate run
  localparam realtime RESPONSE = 2.5;

  // A SLEEP low pulse shorter than the delay cell, which the RTL run must
  // ignore. The kit's functional models give the delay cell no delay, so the
  // gate run leaves this check out.
  localparam realtime RUNT = 0.3;

  logic clk = 1'b0;
  logic rst_n;
  logic sleep = 1'b0;
  logic iso;
  logic reg_en;
  logic sw_on;
  logic ready;
  bit   clock_enable = 1'b1;

  int passed = 0;
  int failed = 0;

  sleep_sequencer dut (
    .clk    (clk),
    .rst_n  (rst_n),
    .sleep  (sleep),
    .iso    (iso),
    .reg_en (reg_en),
    .sw_on  (sw_on),
    .ready  (ready)
  );

  // ---------------------------------------------------------------------------
  // Clock, 10 MHz, stoppable low
  // ---------------------------------------------------------------------------

  always #(PERIOD / 2) if (clock_enable) clk = ~clk;

  // ---------------------------------------------------------------------------
  // Checks and monitors
  // ---------------------------------------------------------------------------

  task automatic check(input bit condition, input string what);
    if (condition) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL at %0.3f ns: %s (state %b, iso %b reg_en %b sw_on %b ready %b)",
               $realtime, what, dut.state, iso, reg_en, sw_on, ready);
    end
  endtask

  function automatic bit used_state(input logic [2:0] code);
    return code == ACTIVE || code == ISOLATE || code == SETTLE || code == WAKE || code == RETAIN;
  endfunction

  // Unused state codes
  int unused_seen = 0;
  bit forcing = 1'b0;
  always @(dut.state)
    if (rst_n === 1'b1 && !forcing && !used_state(dut.state)) begin
      unused_seen++;
      $display("FAIL at %0.3f ns: unused state code %b", $realtime, dut.state);
    end

  // Icarus 13 gives wrong answers from $isunknown on concatenations, so the
  // reduction XOR is used to find unknown bits.
  function automatic bit unknown(input logic [3:0] value);
    return (^value) === 1'bx;
  endfunction

  // Output decode at every sample
  // READY must be high in ACTIVE alone, and the switches may open in RETAIN alone.
  int decode_errors = 0;
  logic [2:0] trace_state [MAX_TRACE];
  logic [3:0] trace_out   [MAX_TRACE];
  int samples = 0;

  always @(negedge clk) begin
    if (samples < MAX_TRACE) begin
      trace_state[samples] = dut.state;
      trace_out[samples]   = {iso, reg_en, sw_on, ready};
      samples++;
    end
    if (unknown({iso, reg_en, sw_on, ready})
        || ready !== (dut.state == ACTIVE)
        || iso !== (dut.state != ACTIVE)
        || reg_en !== (dut.state != ACTIVE && dut.state != ISOLATE)
        || (dut.state != RETAIN && sw_on !== 1'b1)) begin
      decode_errors++;
      $display("FAIL at %0.3f ns: outputs %b%b%b%b do not match state %b",
               $realtime, iso, reg_en, sw_on, ready, dut.state);
    end
  end

  // Switch openings and closings
  int sw_on_falls = 0;
  int sw_on_rises = 0;
  always @(negedge sw_on) sw_on_falls++;
  always @(posedge sw_on) sw_on_rises++;

  // ---------------------------------------------------------------------------
  // Helpers
  // ---------------------------------------------------------------------------

  task automatic cycles(input int count);
    repeat (count) @(negedge clk);
  endtask

  // Checks that the trace from index holds one state for min to max samples,
  // with the given outputs at each sample, and moves index past the run.
  task automatic expect_run(inout int index, input logic [2:0] code, input logic [3:0] outputs,
                            input int min, input int max, input string what);
    int length = 0;
    bit outputs_ok = 1'b1;
    while (index < samples && trace_state[index] === code) begin
      if (trace_out[index] !== outputs)
        outputs_ok = 1'b0;
      length++;
      index++;
    end
    check(length >= min && length <= max,
          $sformatf("%s lasts %0d samples, expected %0d to %0d", what, length, min, max));
    check(outputs_ok, $sformatf("%s outputs are %b at every sample", what, outputs));
  endtask

  task automatic enter_retain(input string what);
    int index;
    @(negedge clk);
    #10 sleep = 1'b1;
    index = samples;
    cycles(24);
    expect_run(index, ACTIVE,  OUT_ACTIVE,  1, 3,  {what, ": ACTIVE before ISOLATE"});
    expect_run(index, ISOLATE, OUT_ISOLATE, 1, 1,  {what, ": ISOLATE"});
    expect_run(index, SETTLE,  OUT_SETTLE,  16, 16, {what, ": SETTLE"});
    expect_run(index, RETAIN,  OUT_RETAIN,  3, 5,  {what, ": RETAIN with the switches open"});
  endtask

  task automatic return_to_active(input string what);
    sleep = 1'b0;
    cycles(12);
    check(dut.state == ACTIVE && ready === 1'b1, {what, ": back in ACTIVE"});
  endtask

  // Icarus evaluates a forced expression only once, so each code is a literal
  task automatic force_state(input logic [2:0] code);
    case (code)
      3'b100:  force dut.state = 3'b100;
      3'b101:  force dut.state = 3'b101;
      3'b111:  force dut.state = 3'b111;
      default: $fatal(1, "force_state takes unused codes only");
    endcase
  endtask

  // ---------------------------------------------------------------------------
  // Sequences
  // ---------------------------------------------------------------------------

  realtime phases [10] = '{0.0, 0.001, 0.02, 0.1, 0.499, 0.5, 0.501, 2.0, 10.0, 49.0};
  logic [2:0] unused_codes [3] = '{3'b100, 3'b101, 3'b111};

  initial begin
    int index;
    int falls_before;
    int rises_before;

    // Reset
    // rst_n starts unknown so that its fall at time zero is an event.
    rst_n = 1'b0;
    #(1.0 + RESPONSE);
    check(!unknown({iso, reg_en, sw_on, ready}), "outputs known in reset");
    check({iso, reg_en, sw_on, ready} === OUT_ACTIVE, "reset gives ACTIVE with the switches closed");
    cycles(2);
    #10 rst_n = 1'b1;
    cycles(4);
    check(dut.state == ACTIVE && ready === 1'b1, "ACTIVE after reset with SLEEP low");

    // Entry order
    enter_retain("entry");

    // Exit with the clock stopped
    @(negedge clk);
    clock_enable = 1'b0;
    #500;
    check(sw_on === 1'b0, "stopped clock: switches stay open in RETAIN");
    sleep = 1'b0;
    #(RESPONSE);
    check(sw_on === 1'b1, "stopped clock: SLEEP low closes the switches at once");
    #2000;
    check(sw_on === 1'b1 && dut.state == RETAIN && iso === 1'b1 && ready === 1'b0,
          "stopped clock: switches closed, still isolated and not ready");
    index = samples;
    clock_enable = 1'b1;
    cycles(12);
    expect_run(index, RETAIN, OUT_WAKING, 1, 3, "exit: RETAIN until the latch is synchronised");
    expect_run(index, WAKE,   OUT_WAKE,   4, 4, "exit: WAKE");
    expect_run(index, ACTIVE, OUT_ACTIVE, 5, 12, "exit: ACTIVE");

    // Abort in SETTLE
    falls_before = sw_on_falls;
    @(negedge clk);
    #10 sleep = 1'b1;
    index = samples;
    cycles(10);
    sleep = 1'b0;
    cycles(16);
    expect_run(index, ACTIVE,  OUT_ACTIVE,  1, 3,  "abort: ACTIVE before ISOLATE");
    expect_run(index, ISOLATE, OUT_ISOLATE, 1, 1,  "abort: ISOLATE");
    expect_run(index, SETTLE,  OUT_SETTLE,  7, 10, "abort: SETTLE cut short");
    expect_run(index, WAKE,    OUT_WAKE,    4, 4,  "abort: WAKE");
    expect_run(index, ACTIVE,  OUT_ACTIVE,  3, 16, "abort: ACTIVE");
    check(sw_on_falls == falls_before, "abort: switches never opened");

    // Reset in RETAIN
    enter_retain("reset");
    #20 rst_n = 1'b0;
    #(RESPONSE);
    check({iso, reg_en, sw_on, ready} === OUT_ACTIVE && dut.state == ACTIVE,
          "reset in RETAIN gives ACTIVE with the switches closed at once");
    cycles(3);
    check({iso, reg_en, sw_on, ready} === OUT_ACTIVE, "reset held: ACTIVE");
    sleep = 1'b0;
    #10 rst_n = 1'b1;
    cycles(4);
    check(dut.state == ACTIVE && ready === 1'b1, "reset released with SLEEP low: ACTIVE");

    // Short low pulse on SLEEP in RETAIN
    enter_retain("pulse");
    falls_before = sw_on_falls;
    @(negedge clk);
    #10 sleep = 1'b0;
    index = samples;
    #(RESPONSE);
    check(sw_on === 1'b1, "pulse: switches close at once");
    #(20.0 - RESPONSE) sleep = 1'b1;
    cycles(28);
    expect_run(index, RETAIN, OUT_WAKING, 2, 3,   "pulse: RETAIN until the latch is synchronised");
    expect_run(index, WAKE,   OUT_WAKE,   4, 4,   "pulse: whole WAKE");
    expect_run(index, SETTLE, OUT_SETTLE, 16, 16, "pulse: new SETTLE");
    expect_run(index, RETAIN, OUT_RETAIN, 3, 8,   "pulse: RETAIN with the switches open again");
    check(sw_on_falls == falls_before + 1, "pulse: switches open once, after the new SETTLE");
    return_to_active("pulse");

    // Runt low pulse on SLEEP in RETAIN
`ifndef TB_GATES
    enter_retain("runt");
    rises_before = sw_on_rises;
    @(negedge clk);
    #10 sleep = 1'b0;
    #(RUNT) sleep = 1'b1;
    cycles(8);
    check(sw_on_rises == rises_before && sw_on === 1'b0, "runt: switches stay open");
    check(dut.state == RETAIN, "runt: no wake");
    return_to_active("runt");
`else
    $display("runt: left out of the gate run");
`endif

    // SLEEP falling close to a clock edge in RETAIN
    foreach (phases[i]) begin
      string what;
      what = $sformatf("edge %0.3f ns", phases[i]);
      enter_retain(what);
      @(posedge clk);
      #(PERIOD - phases[i]);
      index = samples;
      sleep = 1'b0;
      #(RESPONSE);
      check(sw_on === 1'b1, {what, ": switches close at once"});
      cycles(12);
      expect_run(index, RETAIN, OUT_WAKING, 1, 3,  {what, ": RETAIN until the latch is synchronised"});
      expect_run(index, WAKE,   OUT_WAKE,   4, 4,  {what, ": WAKE"});
      expect_run(index, ACTIVE, OUT_ACTIVE, 3, 12, {what, ": ACTIVE"});
    end

    // Recovery from unused codes
    // The code is forced across one clock edge so that the flip-flops load the
    // recovery state, which works on the RTL and on the gate netlist alike.
    foreach (unused_codes[i]) begin
      string what;
      what = $sformatf("unused code %b", unused_codes[i]);
      falls_before = sw_on_falls;
      @(negedge clk);
      #10 forcing = 1'b1;
      force_state(unused_codes[i]);
      #1;
      check({iso, reg_en, sw_on, ready} === OUT_WAKE, {what, ": outputs decode as WAKE"});
      @(posedge clk);
      #1 release dut.state;
      cycles(2);
      check(dut.state == WAKE, {what, ": recovers to WAKE"});
      forcing = 1'b0;
      cycles(8);
      check(dut.state == ACTIVE && ready === 1'b1, {what, ": back in ACTIVE"});
      check(sw_on_falls == falls_before, {what, ": switches never opened"});
    end

    // Closing
    check(unused_seen == 0, "no unused state code");
    check(decode_errors == 0, "outputs match the state table at every sample");
    check(samples < MAX_TRACE, "trace fits");
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0)
      $fatal(1, "sleep_sequencer testbench failed");
    $finish;
  end

  // Watchdog
  initial begin
    #1ms;
    $display("FAIL: watchdog expired");
    $display("%0d passed, %0d failed", passed, failed + 1);
    $fatal(1, "sleep_sequencer testbench hung");
  end

endmodule
