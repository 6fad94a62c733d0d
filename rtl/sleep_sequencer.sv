// -----------------------------------------------------------------------------
// sleep_sequencer.sv    Retention entry and wake sequencer
// -----------------------------------------------------------------------------

module sleep_sequencer (
  input  logic clk,
  input  logic rst_n,
  input  logic sleep,
  output logic iso,
  output logic reg_en,
  output logic sw_on,
  output logic ready
);

  // State codes
  // RETAIN is the only code with state[2] high among the used ones, so no
  // transition between the other states can pass through it and pulse sw_on low.
  localparam logic [2:0] ACTIVE  = 3'b000;
  localparam logic [2:0] ISOLATE = 3'b001;
  localparam logic [2:0] SETTLE  = 3'b011;
  localparam logic [2:0] WAKE    = 3'b010;
  localparam logic [2:0] RETAIN  = 3'b110;

  localparam logic [3:0] SETTLE_LAST = 4'd15;
  localparam logic [3:0] WAKE_LAST   = 4'd3;

  // Keep the hand-picked encoding and the recovery of unused codes through synthesis
  (* fsm_encoding = "none" *) logic [2:0] state;
  logic [2:0] state_next;
  logic [3:0] count;
  logic [3:0] count_next;

  logic sleep_meta;
  logic sleep_sync;
  logic sleep_delayed;
  logic wake_latch;
  logic wake_meta;
  logic wake_sync;
  logic latch_set_n;
  logic enter_retain;

  // SLEEP synchroniser
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      sleep_meta <= 1'b0;
      sleep_sync <= 1'b0;
    end else begin
      sleep_meta <= sleep;
      sleep_sync <= sleep_meta;
    end

  // Wake latch
  // A flip-flop with asynchronous set stands in for the latch. SLEEP low sets
  // it without a clock, and reset sets it too so that it is never unknown.
  // Only the edge that enters RETAIN clears it. The set also waits for a copy
  // of SLEEP delayed by a kit cell (0.5 ns at tt, 1 ns at ss), so a shorter
  // low pulse never reaches SET_B as a runt. The cell is placed by hand
  // because synthesis would fold the OR away.
  sky130_fd_sc_hd__dlygate4sd3_1 sleep_delay (
    .A (sleep),
    .X (sleep_delayed)
  );

  assign latch_set_n = (sleep | sleep_delayed) & rst_n;

  always_ff @(posedge clk or negedge latch_set_n)
    if (!latch_set_n)
      wake_latch <= 1'b1;
    else if (enter_retain)
      wake_latch <= 1'b0;

  // Wake latch synchroniser
  // The state machine sees the latch only through these two flip-flops, which
  // are cleared with it, because the latch can change just before any edge.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      wake_meta <= 1'b0;
      wake_sync <= 1'b0;
    end else if (enter_retain) begin
      wake_meta <= 1'b0;
      wake_sync <= 1'b0;
    end else begin
      wake_meta <= wake_latch;
      wake_sync <= wake_meta;
    end

  // Next state
  always_comb begin
    state_next = state;
    count_next = 4'd0;
    case (state)
      ACTIVE:
        if (sleep_sync)
          state_next = ISOLATE;
      ISOLATE:
        state_next = SETTLE;
      SETTLE:
        if (!sleep_sync)
          state_next = WAKE;
        else if (count == SETTLE_LAST)
          state_next = RETAIN;
        else
          count_next = count + 4'd1;
      RETAIN:
        if (wake_sync)
          state_next = WAKE;
      WAKE:
        if (count == WAKE_LAST)
          state_next = sleep_sync ? SETTLE : ACTIVE;
        else
          count_next = count + 4'd1;
      default:
        state_next = WAKE;
    endcase
  end

  assign enter_retain = (state == SETTLE) && (state_next == RETAIN);

  // State register
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state <= ACTIVE;
      count <= 4'd0;
    end else begin
      state <= state_next;
      count <= count_next;
    end

  // Outputs
  // Unused codes decode as WAKE, with the switches closed.
  assign iso    = (state != ACTIVE);
  assign reg_en = (state != ACTIVE) && (state != ISOLATE);
  assign ready  = (state == ACTIVE);
  assign sw_on  = !((state == RETAIN) && !wake_latch);

endmodule
