// Power-pulse sequencer of one Aarix channel, on the 40 MHz chip clock.
// Enable passes a two-flop synchroniser that a low enable clears asynchronously together with every state flop,
// so even a short low pulse ends in a full restart. bias_en and settle rise with the synchronised enable, settle
// falls 120 cycles (3 us) later and ready rises after 320 cycles (8 us); inject is test AND ready.
// All flops run on a clock gated by a kit clock-gate cell, which stops in power-down and once ready is high.

module sequencer (
  input  logic clk,
  input  logic rst_n,
  input  logic enable,
  input  logic test,
  output logic bias_en,
  output logic settle,
  output logic inject,
  output logic ready
);

  localparam int SETTLE_CYCLES = 120;
  localparam int READY_CYCLES = 320;

  logic clear_n;
  logic gate;
  logic gated_clk;
  logic sync_first;
  logic sync_last;
  logic settle_done;
  logic [8:0] count;

  assign clear_n = rst_n & enable;

  // The gate latch samples the raw enable. A runt gated edge at that moment can only disturb the first
  // synchroniser flop, whose output the second one resolves.
  assign gate = enable & ~ready;

  sg13g2_lgcp_1 clock_gate (
    .GCLK(gated_clk),
    .CLK(clk),
    .GATE(gate)
  );

  // synchroniser
  always_ff @(posedge gated_clk or negedge clear_n) begin
    if (!clear_n) begin
      sync_first <= 1'b0;
      sync_last <= 1'b0;
    end else begin
      sync_first <= 1'b1;
      sync_last <= sync_first;
    end
  end

  // settle and ready counter
  always_ff @(posedge gated_clk or negedge clear_n) begin
    if (!clear_n) begin
      count <= '0;
      settle_done <= 1'b0;
      ready <= 1'b0;
    end else if (sync_last) begin
      count <= count + 9'd1;
      if (count == 9'(SETTLE_CYCLES - 1)) settle_done <= 1'b1;
      if (count == 9'(READY_CYCLES - 1)) ready <= 1'b1;
    end
  end

  assign bias_en = sync_last;
  assign settle = sync_last & ~settle_done;
  assign inject = test & ready;

endmodule
