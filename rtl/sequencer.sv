// -----------------------------------------------------------------------------
// sequencer.sv  enable, blanking, ready and run control of the pump
// -----------------------------------------------------------------------------

module sequencer #(
  parameter int BLANK_CYCLES = 8
) (
  input  logic clk,
  input  logic en,
  input  logic cmp_out,
  output logic pump_clk,
  output logic run,
  output logic active,
  output logic ready,
  output logic discharge
);

  logic core_clk;
  logic enable_sync;
  logic cmp_sync1;
  logic cmp_sync2;
  logic cmp_last;
  logic [3:0] blank_count;
  logic blank_done;
  logic run_armed;
  logic run_clear_n;

  // root clock gate
  // The latch-based gate holds core_clk still while en is low, so no flop
  // toggles in power-down although clk keeps running.
  sky130_fd_sc_hd__dlclkp_1 root_gate (
    .CLK  (clk),
    .GATE (en),
    .GCLK (core_clk)
  );

  // enable synchroniser
  // en also resets every flop; the first clock after its release may fall in
  // the recovery window, so only enable_sync (D tied high) may go metastable.
  always_ff @(posedge core_clk or negedge en) begin
    if (!en) begin
      enable_sync <= 1'b0;
      active      <= 1'b0;
    end else begin
      enable_sync <= 1'b1;
      active      <= enable_sync;
    end
  end

  assign discharge = ~active;

  // pump clock gate
  sky130_fd_sc_hd__dlclkp_1 pump_gate (
    .CLK  (core_clk),
    .GATE (active),
    .GCLK (pump_clk)
  );

  // comparator synchroniser
  always_ff @(posedge core_clk or negedge en) begin
    if (!en) begin
      cmp_sync1 <= 1'b0;
      cmp_sync2 <= 1'b0;
      cmp_last  <= 1'b0;
    end else begin
      cmp_sync1 <= cmp_out;
      cmp_sync2 <= cmp_sync1;
      cmp_last  <= cmp_sync2;
    end
  end

  // blanking
  // The counter stops once done, so it is still while the pump regulates.
  assign blank_done = (blank_count == 4'(BLANK_CYCLES));

  always_ff @(posedge core_clk or negedge en) begin
    if (!en)
      blank_count <= 4'd0;
    else if (active && !blank_done)
      blank_count <= blank_count + 4'd1;
  end

  // ready flag
  always_ff @(posedge core_clk or negedge en) begin
    if (!en)
      ready <= 1'b0;
    else if (blank_done && cmp_sync2 && !cmp_last)
      ready <= 1'b1;
  end

  // run
  // A rising cmp_out clears run at once, so both phases stop inside the
  // half-cycle in flight. run_armed shares the clear and rises at the first
  // falling edge after its release, and run at the next rising edge, so the
  // pump restarts half a cycle sooner than with two rising edges. Only
  // run_armed can see the release inside its recovery window, and it has half
  // a cycle to resolve; run samples its old low level there.
  assign run_clear_n = en & ~cmp_out;

  always_ff @(negedge core_clk or negedge run_clear_n) begin
    if (!run_clear_n)
      run_armed <= 1'b0;
    else
      run_armed <= 1'b1;
  end

  always_ff @(posedge core_clk or negedge run_clear_n) begin
    if (!run_clear_n)
      run <= 1'b0;
    else
      run <= active & run_armed;
  end

endmodule
