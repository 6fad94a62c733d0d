// -----------------------------------------------------------------------------
// tb_sequencer.sv    Sleep sequencer driving the macro's real-number model
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module tb_sequencer;

  localparam logic [2:0] ACTIVE  = 3'b000;
  localparam logic [2:0] ISOLATE = 3'b001;
  localparam logic [2:0] SETTLE  = 3'b011;
  localparam logic [2:0] WAKE    = 3'b010;
  localparam logic [2:0] RETAIN  = 3'b110;

  localparam real     VDD          = 1.8;
  localparam logic [3:0] TRIM_MID  = 4'd8;
  localparam realtime PERIOD       = 100.0;
  localparam int      SCENARIOS    = 5;

  // Rail windows
  localparam real     FULL_RAIL_V  = 0.020;
  localparam real     BIAS_MIN_V   = 0.70;
  localparam real     BIAS_MAX_V   = 0.90;

  // Response times
  // The switches close through the wake latch without a clock, within the
  // delay cell and one flip-flop. The rails must be full within the wake
  // budget of 200 ns.
  localparam realtime SWITCH_NS    = 5.0;
  localparam realtime WAKE_NS      = 200.0;
  localparam realtime RETAIN_NS    = 3000.0;

  // Least SLEEP low width that must give a whole wake. The wake latch's set
  // waits for the delay cell (about 1.1 ns falling at ss) and then needs the
  // flip-flop's least SET_B low pulse (0.34 ns at ss), so 2 ns is stated.
  localparam realtime SLEEP_LOW_MIN = 2.0;

  logic clk   = 1'b0;
  logic rst_n = 1'b0;
  logic sleep = 1'b0;
  bit   clock_enable = 1'b1;

  logic iso;
  logic reg_en;
  logic sw_on;
  logic ready;

  real  vdd = VDD;
  real  vm;
  real  vsl;
  real  idd_ua;
  real  iref_ua;
  logic loops_ready;

  int      passed    = 0;
  int      failed    = 0;
  int      scenarios = 0;
  int      switch_opens = 0;
  realtime iso_rise    = 0.0;
  realtime reg_en_rise = 0.0;

  sleep_sequencer sequencer (
    .clk    (clk),
    .rst_n  (rst_n),
    .sleep  (sleep),
    .iso    (iso),
    .reg_en (reg_en),
    .sw_on  (sw_on),
    .ready  (ready)
  );

  zebret_model macro (
    .vdd         (vdd),
    .trim_sl     (TRIM_MID),
    .trim_vm     (TRIM_MID),
    .iso         (iso),
    .reg_en      (reg_en),
    .sw_on       (sw_on),
    .vm          (vm),
    .vsl         (vsl),
    .loops_ready (loops_ready),
    .idd_ua      (idd_ua),
    .iref_ua     (iref_ua)
  );

  // ---------------------------------------------------------------------------
  // Clock, 10 MHz, stoppable low
  // ---------------------------------------------------------------------------

  always #(PERIOD / 2) if (clock_enable) clk = ~clk;

  // ---------------------------------------------------------------------------
  // Checks
  // ---------------------------------------------------------------------------

  task automatic check(input bit condition, input string what);
    if (condition) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL at %0.3f ns: %s (state %b, iso %b reg_en %b sw_on %b ready %b, vm %0.4f vsl %0.4f)",
               $realtime, what, sequencer.state, iso, reg_en, sw_on, ready, vm, vsl);
    end
  endtask

  function automatic bit full_rails();
    return (vdd - vm) <= FULL_RAIL_V && (vdd - vm) >= -FULL_RAIL_V
        && vsl <= FULL_RAIL_V && vsl >= -FULL_RAIL_V;
  endfunction

  function automatic bit retention_rails();
    return (vm - vsl) >= BIAS_MIN_V && (vm - vsl) <= BIAS_MAX_V && (vdd - vm) > 0.1;
  endfunction

  // Waits at most max_ns for the state, polling each nanosecond
  task automatic wait_state(input logic [2:0] code, input realtime max_ns, input string what);
    realtime start = $realtime;
    while (sequencer.state !== code && $realtime - start < max_ns)
      #1;
    check(sequencer.state === code, what);
  endtask

  // Time spent in the current state, which must be the one given
  task automatic time_in_state(input logic [2:0] code, input realtime max_ns, output realtime spent);
    realtime start = $realtime;
    while (sequencer.state === code && $realtime - start < max_ns)
      #1;
    spent = $realtime - start;
  endtask

  task automatic wait_full_rails(input realtime max_ns, input string what);
    realtime start = $realtime;
    while (!full_rails() && $realtime - start < max_ns)
      #1;
    check(full_rails(), what);
  endtask

  task automatic enter_retain(input string scenario);
    sleep = 1'b1;
    wait_state(RETAIN, 25 * PERIOD, {scenario, ": RETAIN reached"});
    #1 check(sw_on === 1'b0, {scenario, ": switches open in RETAIN"});
  endtask

  task automatic off_edge();
    @(posedge clk);
    #(PERIOD / 4);
  endtask

  // ---------------------------------------------------------------------------
  // Monitors
  // ---------------------------------------------------------------------------

  // Order of entry: iso, then reg_en, then switch release after loops_ready
  always @(posedge iso) iso_rise = $realtime;

  always @(posedge reg_en) begin
    reg_en_rise = $realtime;
    if (rst_n === 1'b1)
      check(iso === 1'b1 && iso_rise < $realtime, "reg_en rises after iso");
  end

  always @(negedge sw_on) begin
    switch_opens++;
    check(iso === 1'b1 && reg_en === 1'b1 && reg_en_rise > iso_rise && reg_en_rise < $realtime,
          "switches open after iso and reg_en");
    check(loops_ready === 1'b1, "switches open only with loops_ready");
  end

  always @(negedge loops_ready)
    if (sw_on === 1'b0)
      check(1'b0, "loops_ready falls with the switches open");

  // READY only at full rails, except when reset forces ACTIVE
  always @(posedge ready)
    if (rst_n === 1'b1)
      check(full_rails(), "READY rises at full rails");

  // ---------------------------------------------------------------------------
  // Scenarios
  // ---------------------------------------------------------------------------

  task automatic sleep_and_wake();
    realtime start;
    enter_retain("sleep");
    #(RETAIN_NS);
    check(retention_rails(), "sleep: rails in retention");

    off_edge();
    start = $realtime;
    sleep = 1'b0;
    #(SWITCH_NS) check(sw_on === 1'b1, "sleep: switches close at once on wake");
    #(WAKE_NS - SWITCH_NS) check(full_rails(), "sleep: full rails 200 ns after SLEEP falls");
    wait_state(ACTIVE, 12 * PERIOD, "sleep: ACTIVE after wake");
    check(ready === 1'b1 && iso === 1'b0 && reg_en === 1'b0 && sw_on === 1'b1,
          "sleep: ACTIVE outputs after wake");
    scenarios++;
  endtask

  task automatic abort_in_settle();
    int      opens = switch_opens;
    realtime spent;
    sleep = 1'b1;
    wait_state(SETTLE, 8 * PERIOD, "abort: SETTLE reached");
    repeat (5) @(posedge clk);
    #(PERIOD / 4) sleep = 1'b0;
    wait_state(WAKE, 4 * PERIOD, "abort: WAKE after SLEEP low in SETTLE");
    time_in_state(WAKE, 10 * PERIOD, spent);
    check(spent >= 4 * PERIOD - 1, "abort: a whole WAKE");
    check(sequencer.state === ACTIVE, "abort: ACTIVE after WAKE");
    check(switch_opens == opens && sw_on === 1'b1, "abort: switches never opened");
    check(ready === 1'b1 && full_rails(), "abort: ready at full rails");
    scenarios++;
  endtask

  task automatic reset_in_retain();
    enter_retain("reset");
    #(RETAIN_NS / 2);
    off_edge();
    rst_n = 1'b0;
    #1 check(sequencer.state === ACTIVE && sw_on === 1'b1 && iso === 1'b0 && reg_en === 1'b0
             && ready === 1'b1, "reset: ACTIVE outputs at once");
    #(WAKE_NS) check(full_rails(), "reset: full rails 200 ns after reset");
    sleep = 1'b0;
    repeat (3) @(posedge clk);
    #(PERIOD / 4) rst_n = 1'b1;
    repeat (4) @(posedge clk);
    #1 check(sequencer.state === ACTIVE && ready === 1'b1 && sw_on === 1'b1,
             "reset: stays ACTIVE after release");
    scenarios++;
  endtask

  task automatic clock_stopped_in_retain();
    enter_retain("clock stopped");
    @(negedge clk) clock_enable = 1'b0;
    #(RETAIN_NS);
    for (int sample = 0; sample < 10; sample++) begin
      #(RETAIN_NS / 5);
      check(sw_on === 1'b0 && sequencer.state === RETAIN && retention_rails(),
            "clock stopped: rails held in retention");
    end

    sleep = 1'b0;
    #(SWITCH_NS) check(sw_on === 1'b1, "clock stopped: switches close without a clock");
    #(WAKE_NS - SWITCH_NS) check(full_rails(), "clock stopped: full rails 200 ns after SLEEP falls");
    #(10 * PERIOD) check(sequencer.state === RETAIN && ready === 1'b0 && iso === 1'b1 && sw_on === 1'b1,
                         "clock stopped: wake waits for the clock with the switches closed");

    clock_enable = 1'b1;
    wait_state(WAKE, 6 * PERIOD, "clock stopped: WAKE once the clock runs");
    wait_state(ACTIVE, 8 * PERIOD, "clock stopped: ACTIVE after WAKE");
    check(ready === 1'b1 && full_rails(), "clock stopped: ready at full rails");
    scenarios++;
  endtask

  task automatic short_sleep_low();
    int      opens;
    realtime spent;
    realtime start;
    enter_retain("short low");
    #(RETAIN_NS / 2);
    off_edge();
    opens = switch_opens;
    start = $realtime;
    sleep = 1'b0;
    #(SLEEP_LOW_MIN) sleep = 1'b1;
    #(SWITCH_NS) check(sw_on === 1'b1, "short low: switches close on the least low width");
    wait_state(WAKE, 6 * PERIOD, "short low: WAKE after the pulse");
    time_in_state(WAKE, 10 * PERIOD, spent);
    check(spent >= 4 * PERIOD - 1, "short low: a whole WAKE");
    check(full_rails(), "short low: full rails at the end of WAKE");
    check(sequencer.state === SETTLE, "short low: SETTLE again with SLEEP high");
    check(switch_opens == opens && sw_on === 1'b1, "short low: switches closed through SETTLE");
    wait_state(RETAIN, 20 * PERIOD, "short low: RETAIN again");
    check($realtime - start >= 20 * PERIOD, "short low: switches reopen only after WAKE and SETTLE");
    sleep = 1'b0;
    wait_state(ACTIVE, 12 * PERIOD, "short low: ACTIVE after wake");
    scenarios++;
  endtask

  // ---------------------------------------------------------------------------
  // Sequence
  // ---------------------------------------------------------------------------

  initial begin
    #(2.5 * PERIOD) rst_n = 1'b1;
    repeat (4) @(posedge clk);
    #1 check(sequencer.state === ACTIVE && ready === 1'b1 && sw_on === 1'b1 && iso === 1'b0
             && reg_en === 1'b0 && full_rails(), "ACTIVE with full rails after reset");

    sleep_and_wake();
    abort_in_settle();
    reset_in_retain();
    clock_stopped_in_retain();
    short_sleep_low();

    check(scenarios == SCENARIOS, "every scenario ran");
    $display("checks = %0d", passed + failed);
    $display("failures = %0d", failed);
    $finish;
  end

  // A bench cut short prints no figure, and run.sh then fails
  initial begin
    #(100_000.0);
    $display("FAIL: time-out at %0.3f ns", $realtime);
    $fatal(1);
  end

endmodule
