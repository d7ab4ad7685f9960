// Lock and loss-of-lock detection
`timescale 1ns/1ps

// Lock is declared after two good windows in a row. A good window counts the
// window length of divided edges, give or take one, and sees no pump request
// at a falling edge of fb. Once locked, a count off by more than two or any
// pump request is a loss of lock. steady pulses once lock has held for
// STEADY_WINDOWS windows in a row.
module lock_detect #(
  parameter int COUNT_WIDTH    = 10,
  parameter int PUMP_WIDTH     = 4,
  parameter int GOOD_WINDOWS   = 2,
  parameter int FAIL_WINDOWS   = 4,
  parameter int STEADY_WINDOWS = 16
) (
  input  logic                   clk,
  input  logic                   rst_n,
  input  logic                   run,
  input  logic [1:0]             window_select,
  input  logic [COUNT_WIDTH-1:0] fb_total,
  input  logic [PUMP_WIDTH-1:0]  pump_total,
  output logic                   locked,
  output logic                   lost,
  output logic                   timeout,
  output logic                   steady
);

  localparam int STEADY_BITS = $clog2(STEADY_WINDOWS + 1);

  logic [6:0]             length;
  logic [6:0]             cycles;
  logic [COUNT_WIDTH-1:0] start_total;
  logic [COUNT_WIDTH-1:0] measured;
  logic [COUNT_WIDTH-1:0] target;
  logic [COUNT_WIDTH-1:0] error;
  logic [PUMP_WIDTH-1:0]  pump_last;
  logic                   pump_seen;
  logic                   pump_now;
  logic [1:0]             good;
  logic [2:0]             windows;
  logic [STEADY_BITS-1:0] held;
  logic                   running;
  logic                   window_good;

  assign measured    = fb_total - start_total;
  assign target      = COUNT_WIDTH'(length);
  assign error       = measured > target ? measured - target : target - measured;
  assign pump_now    = pump_total != pump_last;
  assign window_good = error <= 1 && !pump_seen && !pump_now;

  // Decode the window length
  function automatic logic [6:0] window_length(input logic [1:0] select);
    case (select)
      2'd1:    window_length = 7'd32;
      2'd2:    window_length = 7'd16;
      default: window_length = 7'd64;
    endcase
  endfunction

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      pump_last   <= '0;
      running     <= 1'b0;
      length      <= 7'd64;
      cycles      <= '0;
      start_total <= '0;
      pump_seen   <= 1'b0;
      good        <= '0;
      windows     <= '0;
      held        <= '0;
      locked      <= 1'b0;
      lost        <= 1'b0;
      timeout     <= 1'b0;
      steady      <= 1'b0;
    end else begin
      pump_last <= pump_total;
      running   <= run;
      lost      <= 1'b0;
      timeout   <= 1'b0;
      steady    <= 1'b0;

      if (!run) begin
        locked <= 1'b0;
      end else if (!running || cycles == length - 1'b1) begin
        // Open the next window
        cycles      <= '0;
        length      <= window_length(window_select);
        start_total <= fb_total;
        pump_seen   <= 1'b0;

        if (!running) begin
          good    <= '0;
          windows <= '0;
          held    <= '0;
        end else if (locked) begin
          if (error > 2 || pump_seen || pump_now) begin
            locked <= 1'b0;
            lost   <= 1'b1;
          end else if (held != STEADY_BITS'(STEADY_WINDOWS)) begin
            // Count the windows held in lock
            held <= held + 1'b1;
            if (held == STEADY_BITS'(STEADY_WINDOWS - 1)) steady <= 1'b1;
          end
        end else begin
          // Judge the window that has just closed
          if (window_good) begin
            good <= good + 1'b1;
            if (good == 2'(GOOD_WINDOWS - 1)) locked <= 1'b1;
          end else begin
            good <= '0;
          end
          if (windows != 3'(FAIL_WINDOWS)) begin
            windows <= windows + 1'b1;
            if (windows == 3'(FAIL_WINDOWS - 1) &&
                !(window_good && good == 2'(GOOD_WINDOWS - 1))) timeout <= 1'b1;
          end
        end
      end else begin
        cycles <= cycles + 1'b1;
        if (pump_now) pump_seen <= 1'b1;
      end
    end
  end

endmodule
