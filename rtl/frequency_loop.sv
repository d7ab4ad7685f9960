// Frequency-locked fallback
`timescale 1ns/1ps

// Each window counts divided edges over WINDOW_CYCLES reference cycles, and a
// count error e is answered by a packet of the fallback current, up when the
// ring is too slow, of fll_packet(band, five) fb cycles for each of min(|e|,
// 127) counts. The next window opens GAP_CYCLES after the packet's end has
// crossed back, so no window counts the ring while the packet's drop across R
// lifts vctrl. A zero count opens the next window at once.
//
// Errors of one sign in a row are counted from the first of a run. At the
// eighth, the band steps toward the target and vctrl is preset when that
// error is not under half the first, and otherwise a new run starts there.
// Eight corrections at a gain of 0.3 or more leave under a tenth of the first
// error, while a ring held at the window's edge reads the same error to a
// count or two, which a test of any shrinking would take for progress.
// An error within one count ends the run, because a count that dithers by one
// is the loop at rest and no reason to leave the band. With no code left,
// out_of_range is set and the corrections go on at that code.
module frequency_loop #(
  parameter int SETTLE_CYCLES = 8,
  parameter int WINDOW_CYCLES = 256,
  parameter int GAP_CYCLES    = 4,
  parameter int RUN_WINDOWS   = 8,
  parameter int ARM_LIMIT     = 64,
  parameter int COUNT_WIDTH   = 10
) (
  input  logic                   clk,
  input  logic                   rst_n,
  input  logic                   run,
  input  logic                   five,
  input  logic [4:0]             band,
  input  logic [COUNT_WIDTH-1:0] fb_total,
  input  logic                   acknowledge,
  output logic                   request,
  output logic [6:0]             counts,
  output logic [3:0]             per_count,
  output logic                   up,
  output logic                   preset,
  output logic                   step,
  output logic                   slower,
  output logic                   out_of_range,
  output logic                   arm
);

  `include "fll_table.svh"

  localparam int CYCLE_BITS = $clog2(WINDOW_CYCLES + 1);
  localparam int RUN_BITS   = $clog2(RUN_WINDOWS);
  localparam logic [6:0] COUNT_LIMIT = '1;

  typedef enum logic [2:0] {IDLE, SETTLE, COUNT, DECIDE, PACKET, GAP, PRESET} state_t;

  state_t                      state;
  logic [CYCLE_BITS-1:0]       cycles;
  logic [COUNT_WIDTH-1:0]      start_total;
  logic [COUNT_WIDTH-1:0]      measured;
  logic signed [COUNT_WIDTH:0] count_error;
  logic [COUNT_WIDTH:0]        distance;
  logic [RUN_BITS-1:0]         run_length;
  logic                        run_slow;
  logic [6:0]                  run_first;
  logic                        same_run;
  logic                        at_end;

  // Judge the window that closes now
  assign measured    = fb_total - start_total;
  assign count_error = $signed({1'b0, measured}) - $signed((COUNT_WIDTH + 1)'(WINDOW_CYCLES));
  assign distance    = count_error < 0 ? (COUNT_WIDTH + 1)'(-count_error) : (COUNT_WIDTH + 1)'(count_error);

  // Judge the error held from the last window
  assign same_run = run_length != '0 && run_slow == up;
  assign at_end   = up ? band == 5'd0 : band == 5'd31;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state        <= IDLE;
      cycles       <= '0;
      start_total  <= '0;
      run_length   <= '0;
      run_slow     <= 1'b0;
      run_first    <= '0;
      request      <= 1'b0;
      counts       <= '0;
      per_count    <= '0;
      up           <= 1'b0;
      preset       <= 1'b0;
      step         <= 1'b0;
      slower       <= 1'b0;
      out_of_range <= 1'b0;
      arm          <= 1'b0;
    end else begin
      step <= 1'b0;

      if (!run) begin
        // Leave the fallback and cancel a packet in flight
        state        <= IDLE;
        request      <= 1'b0;
        preset       <= 1'b0;
        run_length   <= '0;
        out_of_range <= 1'b0;
        arm          <= 1'b0;
      end else begin
        case (state)
          IDLE: begin
            state  <= SETTLE;
            cycles <= '0;
          end

          // Let the band and vctrl settle after entry or a band step
          SETTLE, PRESET: begin
            cycles <= cycles + 1'b1;
            if (cycles == CYCLE_BITS'(SETTLE_CYCLES - 1)) begin
              state  <= GAP;
              cycles <= '0;
              preset <= 1'b0;
            end
          end

          GAP: begin
            cycles <= cycles + 1'b1;
            if (cycles == CYCLE_BITS'(GAP_CYCLES - 1)) begin
              state       <= COUNT;
              cycles      <= '0;
              start_total <= fb_total;
            end
          end

          COUNT: begin
            cycles <= cycles + 1'b1;
            if (cycles == CYCLE_BITS'(WINDOW_CYCLES - 1)) begin
              counts <= distance > (COUNT_WIDTH + 1)'(COUNT_LIMIT) ? COUNT_LIMIT : distance[6:0];
              up     <= count_error < 0;
              if (count_error > -ARM_LIMIT && count_error < ARM_LIMIT) arm <= 1'b1;
              if (count_error == 0) begin
                cycles      <= '0;
                start_total <= fb_total;
                run_length  <= '0;
              end else begin
                state <= DECIDE;
              end
            end
          end

          DECIDE: begin
            per_count <= fll_packet(band, five);
            state     <= PACKET;

            // Count the run of one sign
            if (counts <= 7'd1) begin
              run_length <= '0;
            end else if (!same_run) begin
              run_length <= RUN_BITS'(1);
              run_slow   <= up;
              run_first  <= counts;
            end else if (run_length != RUN_BITS'(RUN_WINDOWS - 1)) begin
              run_length <= run_length + 1'b1;
            end else if ({counts, 1'b0} < {1'b0, run_first}) begin
              run_length <= RUN_BITS'(1);
              run_first  <= counts;
            end else begin
              // Step toward the target, or flag that no code is left
              run_length <= '0;
              if (at_end) begin
                out_of_range <= 1'b1;
              end else begin
                step   <= 1'b1;
                slower <= !up;
                preset <= 1'b1;
                state  <= PRESET;
                cycles <= '0;
              end
            end
          end

          // Hand the packet over, and wait for its end
          PACKET: begin
            if (!request && !acknowledge) begin
              request <= 1'b1;
            end else if (request && acknowledge) begin
              request <= 1'b0;
              state   <= GAP;
              cycles  <= '0;
            end
          end

          default: state <= IDLE;
        endcase
      end
    end
  end

endmodule
