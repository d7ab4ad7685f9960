// Reference-loss monitor
`timescale 1ns/1ps

// The reference domain counts its edges in two Gray bits, and one flop on the
// falling edge of fb samples them. Nothing else reads the reference's count,
// so every decision comes from that sample and its copy one fb cycle older.
// A Gray sample reads either the old or the new count, and two edges between
// samples read as a change, so a reference that runs faster or slower than
// fb is never taken for a lost one.
//
// The decisions take a whole fb cycle after the sample, because half a cycle
// does not close at the search's fastest fb, so the flag rises 3.5 reference
// periods after the last reference edge.
//
// The pump-request rule runs only while watch_pump is high (in lock), since
// the fallback ignores the PFD and its requests are then long.
module ref_monitor (
  input  logic ref_clk,
  input  logic ref_rst_n,
  input  logic fb_clk,
  input  logic fb_rst_n,
  input  logic arm,
  input  logic watch_pump,
  input  logic pump_high,
  output logic hold,
  output logic ref_lost
);

  logic [1:0] ref_count;
  logic [1:0] ref_count_next;
  logic [1:0] ref_gray;
  logic [1:0] sample;
  logic [1:0] sample_last;
  logic       armed;
  logic       ref_seen;
  logic       missed;
  logic       held;
  logic       pump_armed;

  // Count reference edges
  assign ref_count_next = ref_count + 1'b1;

  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      ref_count <= '0;
      ref_gray  <= '0;
    end else begin
      ref_count <= ref_count_next;
      ref_gray  <= ref_count_next ^ (ref_count_next >> 1);
    end
  end

  // Sample the count on the falling edge of fb
  always_ff @(negedge fb_clk or negedge fb_rst_n) begin
    if (!fb_rst_n) begin
      sample      <= '0;
      sample_last <= '0;
    end else begin
      sample      <= ref_gray;
      sample_last <= sample;
    end
  end

  assign ref_seen = sample != sample_last;

  // Arm on the falling edge too, so that no path is half an fb cycle long
  sync_bit_fall arm_sync (
    .clk  (fb_clk),
    .rst_n(fb_rst_n),
    .d    (arm),
    .q    (armed)
  );

  sync_bit_fall watch_sync (
    .clk  (fb_clk),
    .rst_n(fb_rst_n),
    .d    (watch_pump),
    .q    (pump_armed)
  );

  // Count unanswered divided edges
  always_ff @(negedge fb_clk or negedge fb_rst_n) begin
    if (!fb_rst_n) begin
      missed   <= 1'b0;
      held     <= 1'b0;
      ref_lost <= 1'b0;
    end else if (!armed) begin
      missed   <= 1'b0;
      held     <= 1'b0;
      ref_lost <= 1'b0;
    end else if (ref_seen) begin
      // Keep the pump held once the flag is up, until the search restarts
      missed <= 1'b0;
      held   <= ref_lost;
    end else begin
      missed <= 1'b1;
      held   <= 1'b1;
      if (missed) ref_lost <= 1'b1;
    end
  end

  // Hold the pump at the first unanswered divided edge
  // A pump request still high at a falling edge of fb, in lock, means that
  // a divided edge has gone half a period without a reference edge. The
  // registered samples of up and down show it a cycle before the count can,
  // which halves the pump's run after the reference stops.
  assign hold = held || (armed && pump_armed && pump_high);

endmodule
