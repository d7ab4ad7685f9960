// Start-up sequencer
`timescale 1ns/1ps

module sequencer #(
  parameter int WAIT_CYCLES        = 32,
  parameter int BYPASS_ENABLE_HOLD = 4
) (
  input  logic       clk,
  input  logic       rst_n,

  // Register controls in the reference domain
  input  logic       enable,
  input  logic       five,
  input  logic       bypass,
  input  logic       fll,
  input  logic       restart_toggle,
  input  logic       band_override,
  input  logic [4:0] band_value,
  input  logic       trim_override,
  input  logic [1:0] trim_value,
  input  logic       ref_lost,

  // Band search
  output logic       search_run,
  input  logic [4:0] search_code,
  input  logic       search_done,
  input  logic [4:0] search_chosen,

  // Lock detection
  output logic       track,
  input  logic       lost,
  input  logic       timeout,
  input  logic       steady,

  // Fallback
  output logic       fll_run,
  input  logic       fll_preset,
  input  logic       fll_step,
  input  logic       fll_slower,
  input  logic       out_of_range,

  // Core controls
  output logic       enable_o,
  output logic       five_o,
  output logic       bypass_o,
  output logic       preset,
  output logic       hold,
  output logic [4:0] band,
  output logic [1:0] trim,

  // Status
  output logic       cal_fail,
  output logic       searching,
  output logic [4:0] code
);

  `include "pump_trim.svh"

  localparam int WAIT_BITS = $clog2(WAIT_CYCLES + 1);
  localparam int HOLD_BITS = $clog2(BYPASS_ENABLE_HOLD + 1);

  typedef enum logic [2:0] {OFF, WAIT, SEARCH, TRACK, FALLBACK} state_t;

  state_t     state;
  state_t     state_next;
  logic [WAIT_BITS-1:0] cycles;
  logic [HOLD_BITS-1:0] enable_hold;
  logic       enable_on;
  logic       bypass_rise;
  logic       five_last;
  logic       bypass_last;
  logic       restart_last;
  logic       fll_last;
  logic       override_last;
  logic [4:0] band_last;
  logic       restart;
  logic       retried;
  logic       retry;
  logic       failed;
  logic       go_start;
  logic       other_cause;
  logic [1:0] losses;
  logic       to_fallback;
  logic       end_code;
  logic [4:0] band_next;

  // Hold enable after bypass rises
  // The mux moves to the reference on reference edges through two flops and
  // a latch, so the ring keeps running for BYPASS_ENABLE_HOLD cycles after
  // bypass rises even when enable is written low in the same write.
  assign bypass_rise = bypass && !bypass_last;
  assign enable_on   = enable || bypass_rise || enable_hold != '0;

  // Collect the causes of a new search
  // A write of FLL = 0 counts only in the fallback, so that it never ends a
  // search that the bit started or moves the loop under the band override.
  assign other_cause = five != five_last
                    || restart_toggle != restart_last
                    || band_override != override_last
                    || (band_override && band_value != band_last)
                    || ref_lost
                    || (state == FALLBACK && fll_last && !fll);
  assign restart = other_cause || lost;

  // A non-end code that fails to lock gets one fresh search, then cal_fail
  assign retry  = state == TRACK && timeout && !end_code && !band_override && !retried;
  assign failed = state == TRACK && timeout && !retry;

  // Follow a completed search, or the phase loop, with the fallback
  // The third loss of lock in a row lets its own new search run to the end
  // first. Under the band override no search has run, so none of the causes
  // applies there.
  assign to_fallback = !band_override && (state == SEARCH ? search_done && (fll || losses == 2'd3)
                                        : state == TRACK && (fll || failed));

  // Start over from the wait, or from tracking under the band override
  assign go_start = enable_on && ((restart && state != OFF) || state == OFF || retry);

  always_comb begin
    state_next = state;
    if (!enable_on) begin
      state_next = OFF;
    end else if (go_start && band_override) begin
      state_next = TRACK;
    end else if (go_start) begin
      state_next = WAIT;
    end else begin
      case (state)
        WAIT:    if (cycles == WAIT_BITS'(WAIT_CYCLES - 1)) state_next = SEARCH;
        SEARCH:  if (search_done) begin
          if (to_fallback) state_next = FALLBACK;
          else state_next = TRACK;
        end
        TRACK:   if (to_fallback) state_next = FALLBACK;
        default: ;
      endcase
    end
  end

  always_comb begin
    case (state_next)
      WAIT:    band_next = 5'b10000;
      SEARCH:  band_next = search_code;
      TRACK:   band_next = band_override ? band_value
                         : (state == SEARCH ? search_chosen : band);
      FALLBACK: begin
        if (state == SEARCH) band_next = search_chosen;
        else if (fll_step) band_next = fll_slower ? band + 5'd1 : band - 5'd1;
        else band_next = band;
      end
      default: band_next = band;
    endcase
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state         <= OFF;
      cycles        <= '0;
      enable_hold   <= '0;
      five_last     <= 1'b1;
      bypass_last   <= 1'b0;
      restart_last  <= 1'b0;
      fll_last      <= 1'b0;
      override_last <= 1'b0;
      band_last     <= '0;
      retried       <= 1'b0;
      end_code      <= 1'b0;
      losses        <= '0;
      search_run    <= 1'b0;
      track         <= 1'b0;
      fll_run       <= 1'b0;
      enable_o      <= 1'b0;
      five_o        <= 1'b1;
      bypass_o      <= 1'b0;
      preset        <= 1'b1;
      hold          <= 1'b1;
      band          <= 5'b10000;
      trim          <= '0;
      cal_fail      <= 1'b0;
      searching     <= 1'b0;
      code          <= '0;
    end else begin
      five_last     <= five;
      bypass_last   <= bypass;
      restart_last  <= restart_toggle;
      fll_last      <= fll;
      override_last <= band_override;
      band_last     <= band_value;

      if (bypass_rise) enable_hold <= HOLD_BITS'(BYPASS_ENABLE_HOLD - 1);
      else if (enable_hold != '0) enable_hold <= enable_hold - 1'b1;

      state        <= state_next;
      cycles       <= state_next == WAIT && state == WAIT && !go_start ? cycles + 1'b1 : '0;
      // Run the search only in the search state, so that leaving it by a
      // restart, a write or enable aborts the search
      search_run   <= state_next == SEARCH;
      track        <= state_next == TRACK && !go_start;
      fll_run      <= state_next == FALLBACK;
      enable_o     <= enable_on;
      five_o       <= five;
      bypass_o     <= bypass;
      preset       <= state_next == FALLBACK ? fll_preset : state_next != TRACK;
      hold         <= state_next != TRACK;
      searching    <= state_next == WAIT || state_next == SEARCH;
      band         <= band_next;
      trim         <= trim_override ? trim_value : pump_trim(band_next);

      // Track cal_fail and the retry
      if (retry) retried <= 1'b1;
      else if (go_start) retried <= 1'b0;
      if (go_start || !enable_on) cal_fail <= 1'b0;
      else if (failed || (state == FALLBACK && out_of_range)) cal_fail <= 1'b1;

      // Count losses of lock in a row
      // Any other restart clears the count, and so do entry to the fallback
      // and a lock held for 16 windows.
      if (go_start || !enable_on) begin
        if (!enable_on || other_cause || retry) losses <= '0;
        else if (lost && losses != 2'd3) losses <= losses + 2'd1;
      end else if (steady || state == FALLBACK) begin
        losses <= '0;
      end

      // Publish the code in use on entering tracking or the fallback, and at a band step
      if ((state_next == TRACK || state_next == FALLBACK) && (state != state_next || go_start)
          || (state_next == FALLBACK && fll_step)) begin
        code     <= band_next;
        end_code <= band_next == 5'd0 || band_next == 5'd31;
      end
    end
  end

endmodule
