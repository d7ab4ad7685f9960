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

  // Decode the edge's one action from flops alone
  // Each counter and flag then takes a short mux of a few selects, which
  // keeps the decode and the decrement within the fastest fb cycle.
  logic counting;
  logic start;
  logic halt;
  logic next_cycle;
  logic next_count;
  logic finish;
  logic clear;

  assign start      = request_seen && !started;
  assign halt       = request_seen && started && stop_seen;
  assign next_cycle = request_seen && counting && !stop_seen && !cycle_end;
  assign next_count = request_seen && counting && !stop_seen && cycle_end && !count_end;
  assign finish     = request_seen && counting && !stop_seen && cycle_end && count_end;
  assign clear      = !request_seen || halt || finish;

  // Each counter carries a flag, set one edge ahead, that it is on its last step
  always_ff @(negedge fb_clk or negedge rst_n) begin
    if (!rst_n) begin
      counts_left <= '0;
      count_end   <= 1'b0;
    end else if (clear) begin
      counts_left <= '0;
      count_end   <= 1'b0;
    end else if (start) begin
      counts_left <= counts;
      count_end   <= counts == 7'd1;
    end else if (next_count) begin
      counts_left <= counts_left - 1'b1;
      count_end   <= counts_left == 7'd2;
    end
  end

  always_ff @(negedge fb_clk or negedge rst_n) begin
    if (!rst_n) begin
      cycles_left <= '0;
      cycle_end   <= 1'b0;
    end else if (clear) begin
      cycles_left <= '0;
      cycle_end   <= 1'b0;
    end else if (start || next_count) begin
      cycles_left <= per_count;
      cycle_end   <= per_count == 4'd1;
    end else if (next_cycle) begin
      cycles_left <= cycles_left - 1'b1;
      cycle_end   <= cycles_left == 4'd2;
    end
  end

  // Start the packet unless the reference is already lost, and end it on its last cycle or a stop
  always_ff @(negedge fb_clk or negedge rst_n) begin
    if (!rst_n) begin
      started     <= 1'b0;
      counting    <= 1'b0;
      up_on       <= 1'b0;
      down_on     <= 1'b0;
      acknowledge <= 1'b0;
    end else if (!request_seen) begin
      started     <= 1'b0;
      counting    <= 1'b0;
      up_on       <= 1'b0;
      down_on     <= 1'b0;
      acknowledge <= 1'b0;
    end else if (start) begin
      started     <= 1'b1;
      counting    <= !stop_seen;
      up_on       <= !stop_seen && up;
      down_on     <= !stop_seen && !up;
      acknowledge <= stop_seen;
    end else if (halt || finish) begin
      counting    <= 1'b0;
      up_on       <= 1'b0;
      down_on     <= 1'b0;
      acknowledge <= 1'b1;
    end
  end

endmodule
