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
  logic [6:0] counts_less;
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
  // The counters clear on the edge after the packet ends or stops, so their
  // decode reads neither the stop nor the request's loss, and each counter
  // takes a short mux within the fastest fb cycle. A stop may still step a
  // counter once, with its pins already off.
  logic counting;
  logic start;
  logic halt;
  logic finish;
  logic next_cycle;
  logic next_count;
  logic clear;

  assign start      = request_seen && !started;
  assign halt       = request_seen && started && stop_seen;
  assign finish     = request_seen && counting && cycle_end && count_end;
  assign next_cycle = counting && !cycle_end;
  assign next_count = counting && cycle_end && !count_end;
  assign clear      = !request_seen || (started && !counting);

  // Each counter carries a flag, set one edge ahead, that it is on its last step
  // The count also keeps its next value registered, so that no subtraction
  // lies between the edge's decode and the count's flops. The next values
  // are written flat, with the clear as the last gate, to keep them shallow.
  logic       reload;
  logic [6:0] counts_left_next;
  logic [6:0] counts_less_next;
  logic       count_end_next;
  logic [3:0] cycles_left_next;
  logic       cycle_end_next;

  assign reload = start || next_count;

  always_comb begin
    counts_left_next = start ? counts : next_count ? counts_less : counts_left;
    counts_less_next = start ? counts - 1'b1 : next_count ? counts_less - 1'b1 : counts_less;
    count_end_next   = start ? counts == 7'd1 : next_count ? counts_less == 7'd1 : count_end;
    cycles_left_next = reload ? per_count : next_cycle ? cycles_left - 1'b1 : cycles_left;
    cycle_end_next   = reload ? per_count == 4'd1 : next_cycle ? cycles_left == 4'd2 : cycle_end;
  end

  always_ff @(negedge fb_clk or negedge rst_n) begin
    if (!rst_n) begin
      counts_left <= '0;
      counts_less <= '0;
      count_end   <= 1'b0;
      cycles_left <= '0;
      cycle_end   <= 1'b0;
    end else begin
      counts_left <= counts_left_next & {7{!clear}};
      counts_less <= counts_less_next & {7{!clear}};
      count_end   <= count_end_next && !clear;
      cycles_left <= cycles_left_next & {4{!clear}};
      cycle_end   <= cycle_end_next && !clear;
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
