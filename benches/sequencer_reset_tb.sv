// Reset test of the gate-level sequencer: no output may be x or z once rst_n has been asserted
`timescale 1ns/10ps

module sequencer_reset_tb;

  localparam real PERIOD = 25.0;
  localparam int HOLD_CYCLES = 340;

  logic clk = 1'b0;
  logic rst_n;
  logic enable;
  logic test;
  wire bias_en;
  wire settle;
  wire inject;
  wire ready;

  sequencer dut (
    .clk(clk),
    .rst_n(rst_n),
    .enable(enable),
    .test(test),
    .bias_en(bias_en),
    .settle(settle),
    .inject(inject),
    .ready(ready)
  );

  always #(PERIOD / 2) clk = ~clk;

  int samples = 0;
  int unknowns = 0;
  bit checking = 1'b0;

  // Samples on a 1 ns grid, 0.37 ns off the 50 ps grid of every input change and clock edge
  initial begin
    #0.37;
    forever begin
      if (checking) begin
        samples++;
        if ((^{bias_en, settle, inject, ready}) === 1'bx) begin
          unknowns++;
          if (unknowns <= 10)
            $display("  unknown output at %0.2f ns: bias_en %b settle %b inject %b ready %b (rst_n %b enable %b test %b)",
                     $realtime, bias_en, settle, inject, ready, rst_n, enable, test);
        end
      end
      #1;
    end
  end

  task automatic hold_state(input logic [2:0] state, input real phase, input int cycles);
    @(posedge clk);
    #(phase);
    {rst_n, enable, test} = state;
    repeat (cycles) @(posedge clk);
  endtask

  initial begin
    // Inputs start unknown and the flops uninitialised. rst_n is asserted after 2 ns with the clock running.
    #2.0;
    rst_n = 1'b0;
    enable = 1'b0;
    test = 1'b0;
    checking = 1'b1;

    // Every state of enable and test while in reset
    for (int state = 0; state < 4; state++) hold_state(state, 3.0 + 5.0 * state, 10);

    // Every state of rst_n, enable and test, long enough for ready, in counting order and in Gray order
    for (int state = 0; state < 8; state++) hold_state(state, 1.5 + 2.85 * state, HOLD_CYCLES);
    for (int state = 0; state < 8; state++) hold_state(state ^ (state >> 1), 23.5 - 2.85 * state, HOLD_CYCLES);

    checking = 1'b0;
    $display("samples = %0d", samples);
    $display("unknowns = %0d", unknowns);
    $finish;
  end

endmodule
