// Gate-level sequencer for the d_cosim container of the wake testbench; inputs first, then outputs, in the deck's order.
`timescale 1ns/10ps

module sequencer_cosim (
  input  wire clk,
  input  wire rst_n,
  input  wire enable,
  input  wire test,
  output wire bias_en,
  output wire settle,
  output wire inject,
  output wire ready
);

  sequencer logic_netlist (
    .clk(clk), .rst_n(rst_n), .enable(enable), .test(test),
    .bias_en(bias_en), .settle(settle), .inject(inject), .ready(ready)
  );

endmodule
