// Clocks for the wrapper's start in the fallback
`timescale 1ns/1ps

// A second top level beside pll_control_cosim, which drives its reference
// and a divided clock a little slower, and prints the pins at every rising
// edge of the divided clock.
module fll_start_tb;

  parameter real FB_HALF_NS = 5.15;
  parameter real END_NS     = 2000.0;

  logic ref_clk = 1'b0;
  logic fb_clk = 1'b0;

  always #5 ref_clk = ~ref_clk;
  always #(FB_HALF_NS) fb_clk = ~fb_clk;

  assign pll_control_cosim.from_core = {ref_clk, fb_clk, 2'b00};

  always @(posedge fb_clk) $display("fb %0.3f %b", $realtime, pll_control_cosim.to_core);

  initial begin
    #(END_NS);
    $display("done");
    $finish;
  end

endmodule
