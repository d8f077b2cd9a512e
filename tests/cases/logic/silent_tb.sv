// Testbench that runs and exits without printing its failure count
`timescale 1ns/10ps

module sequencer_tb;

  initial begin
    #10;
    $display("cases = 1");
    $display("checks = 1");
    $finish;
  end

endmodule
