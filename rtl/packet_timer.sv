// Fallback packet timer
`timescale 1ns/1ps

// The reference domain raises request with length and up held still, and the
// packet runs for length fb cycles from the falling edge after the request
// has crossed. Its end, or the monitor's hold, raises acknowledge, which
// falls once the request has. Counting fb edges lets a packet end even when
// the reference domain has stopped, and a dropped request cancels a packet.
module packet_timer #(
  parameter int LENGTH_WIDTH = 11
) (
  input  logic                    fb_clk,
  input  logic                    rst_n,
  input  logic                    request,
  input  logic [LENGTH_WIDTH-1:0] length,
  input  logic                    up,
  input  logic                    hold,
  output logic                    acknowledge,
  output logic                    up_on,
  output logic                    down_on
);

  logic                    request_seen;
  logic                    started;
  logic [LENGTH_WIDTH-1:0] remaining;

  // Take the request on the falling edge, as the monitor's flops are
  sync_bit_fall request_sync (
    .clk  (fb_clk),
    .rst_n(rst_n),
    .d    (request),
    .q    (request_seen)
  );

  always_ff @(negedge fb_clk or negedge rst_n) begin
    if (!rst_n) begin
      started     <= 1'b0;
      acknowledge <= 1'b0;
      up_on       <= 1'b0;
      down_on     <= 1'b0;
      remaining   <= '0;
    end else if (!request_seen) begin
      started     <= 1'b0;
      acknowledge <= 1'b0;
      up_on       <= 1'b0;
      down_on     <= 1'b0;
      remaining   <= '0;
    end else if (!started) begin
      // Start the packet, unless the monitor already holds
      started <= 1'b1;
      if (hold) begin
        acknowledge <= 1'b1;
      end else begin
        remaining <= length;
        up_on     <= up;
        down_on   <= !up;
      end
    end else if (hold) begin
      // End the packet at once on a missing reference
      up_on       <= 1'b0;
      down_on     <= 1'b0;
      remaining   <= '0;
      acknowledge <= 1'b1;
    end else if (up_on || down_on) begin
      remaining <= remaining - 1'b1;
      if (remaining == LENGTH_WIDTH'(1)) begin
        up_on       <= 1'b0;
        down_on     <= 1'b0;
        acknowledge <= 1'b1;
      end
    end
  end

endmodule
