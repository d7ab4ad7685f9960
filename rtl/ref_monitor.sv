// Reference-loss monitor
`timescale 1ns/1ps

// The reference is seen through a toggle that is sampled on the falling edge
// of fb. In lock that edge falls half a period away from the toggle's
// change, so the sample is taken directly and without a synchroniser, which
// keeps the flag at 2.5 periods after the last reference edge.
module ref_monitor (
  input  logic ref_clk,
  input  logic ref_rst_n,
  input  logic fb_clk,
  input  logic fb_rst_n,
  input  logic arm,
  output logic hold,
  output logic ref_lost
);

  logic ref_toggle;
  logic toggle_seen;
  logic armed;
  logic missed;

  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) ref_toggle <= 1'b0;
    else ref_toggle <= ~ref_toggle;
  end

  sync_bit arm_sync (
    .clk  (fb_clk),
    .rst_n(fb_rst_n),
    .d    (arm),
    .q    (armed)
  );

  // Count unanswered divided edges
  always_ff @(negedge fb_clk or negedge fb_rst_n) begin
    if (!fb_rst_n) begin
      toggle_seen <= 1'b0;
      missed      <= 1'b0;
      hold        <= 1'b0;
      ref_lost    <= 1'b0;
    end else begin
      toggle_seen <= ref_toggle;
      if (!armed) begin
        missed   <= 1'b0;
        hold     <= 1'b0;
        ref_lost <= 1'b0;
      end else if (ref_toggle != toggle_seen) begin
        // Keep the pump held once the flag is up, until the search restarts
        missed <= 1'b0;
        hold   <= ref_lost;
      end else begin
        missed <= 1'b1;
        hold   <= 1'b1;
        if (missed) ref_lost <= 1'b1;
      end
    end
  end

endmodule
