// Fallback packet timer
`timescale 1ns/1ps

// The reference domain raises request with counts, per_count and up held
// still, and the packet runs for counts * per_count fb cycles from the
// falling edge after the request has crossed. Its end, or stop, raises
// acknowledge, which falls once the request has. Counting fb edges lets a
// packet end even when the reference domain has stopped, and a dropped
// request cancels a packet. Two short counters in place of one long one
// keep the end's decision within the fastest fb cycle.
module packet_timer (
  input  logic       fb_clk,
  input  logic       rst_n,
  input  logic       request,
  input  logic [6:0] counts,
  input  logic [3:0] per_count,
  input  logic       up,
  input  logic       stop,
  output logic       acknowledge,
  output logic       up_on,
  output logic       down_on
);

  logic       request_seen;
  logic       started;
  logic [6:0] counts_left;
  logic [3:0] cycles_left;
  logic       count_end;
  logic       cycle_end;

  // Take the request on the falling edge, as the monitor's flops are
  sync_bit_fall request_sync (
    .clk  (fb_clk),
    .rst_n(rst_n),
    .d    (request),
    .q    (request_seen)
  );

  // Take the stop one edge late, off the path into the counters
  // The top level gates the pins with ref_lost at once, so only the clear
  // of the counters and the acknowledge wait for this edge.
  logic stop_seen;

  always_ff @(negedge fb_clk or negedge rst_n) begin
    if (!rst_n) stop_seen <= 1'b0;
    else        stop_seen <= stop;
  end

  // Count the cycles of each count, then the counts
  // Each counter carries a flag, set one edge ahead, that it is on its last
  // step. The end is then decided from two flops, and only a compare lies on
  // the paths from the reference domain's bus.
  always_ff @(negedge fb_clk or negedge rst_n) begin
    if (!rst_n) begin
      started     <= 1'b0;
      acknowledge <= 1'b0;
      up_on       <= 1'b0;
      down_on     <= 1'b0;
      counts_left <= '0;
      cycles_left <= '0;
      count_end   <= 1'b0;
      cycle_end   <= 1'b0;
    end else if (!request_seen) begin
      started     <= 1'b0;
      acknowledge <= 1'b0;
      up_on       <= 1'b0;
      down_on     <= 1'b0;
      counts_left <= '0;
      cycles_left <= '0;
      count_end   <= 1'b0;
      cycle_end   <= 1'b0;
    end else if (!started) begin
      // Start the packet, unless the reference is already lost
      started <= 1'b1;
      if (stop_seen) begin
        acknowledge <= 1'b1;
      end else begin
        counts_left <= counts;
        cycles_left <= per_count;
        count_end   <= counts == 7'd1;
        cycle_end   <= per_count == 4'd1;
        up_on       <= up;
        down_on     <= !up;
      end
    end else if (stop_seen) begin
      // End the packet at once on a lost reference
      up_on       <= 1'b0;
      down_on     <= 1'b0;
      counts_left <= '0;
      cycles_left <= '0;
      count_end   <= 1'b0;
      cycle_end   <= 1'b0;
      acknowledge <= 1'b1;
    end else if (up_on || down_on) begin
      if (!cycle_end) begin
        cycles_left <= cycles_left - 1'b1;
        cycle_end   <= cycles_left == 4'd2;
      end else if (!count_end) begin
        counts_left <= counts_left - 1'b1;
        count_end   <= counts_left == 7'd2;
        cycles_left <= per_count;
        cycle_end   <= per_count == 4'd1;
      end else begin
        up_on       <= 1'b0;
        down_on     <= 1'b0;
        cycles_left <= '0;
        counts_left <= '0;
        count_end   <= 1'b0;
        cycle_end   <= 1'b0;
        acknowledge <= 1'b1;
      end
    end
  end

endmodule
