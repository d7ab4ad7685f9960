// Frequency-locked fallback
`timescale 1ns/1ps

// Each window counts divided edges over WINDOW_CYCLES reference cycles, and a
// count error e is answered by a packet of min(|e|, 127) * fll_packet(band,
// five) fb cycles of the fallback current, up when the ring is too slow. The
// next window opens GAP_CYCLES after the packet's end has crossed back, so no
// window counts the ring while the packet's drop across R lifts vctrl.
//
// Eight errors of one sign in a row whose last is not smaller than the first
// step the band toward the target and preset vctrl. An error within one count
// clears that history, because a count that dithers by one is the loop at
// rest and no reason to leave the band. With no code left, out_of_range is set
// and the corrections go on at that code.
module frequency_loop #(
  parameter int SETTLE_CYCLES = 8,
  parameter int WINDOW_CYCLES = 256,
  parameter int GAP_CYCLES    = 4,
  parameter int HISTORY       = 8,
  parameter int ARM_LIMIT     = 64,
  parameter int COUNT_WIDTH   = 10,
  parameter int LENGTH_WIDTH  = 11
) (
  input  logic                    clk,
  input  logic                    rst_n,
  input  logic                    run,
  input  logic                    five,
  input  logic [4:0]              band,
  input  logic [COUNT_WIDTH-1:0]  fb_total,
  input  logic                    hold,
  input  logic                    acknowledge,
  output logic                    request,
  output logic [LENGTH_WIDTH-1:0] length,
  output logic                    up,
  output logic                    preset,
  output logic                    step,
  output logic                    slower,
  output logic                    out_of_range,
  output logic                    arm
);

  `include "fll_table.svh"

  localparam int CYCLE_BITS = $clog2(WINDOW_CYCLES + 1);
  localparam int SIZE_BITS  = 7;
  localparam logic [SIZE_BITS-1:0] SIZE_LIMIT = '1;

  typedef enum logic [2:0] {IDLE, SETTLE, COUNT, DECIDE, PACKET, GAP, PRESET} state_t;

  state_t                   state;
  logic [CYCLE_BITS-1:0]    cycles;
  logic [COUNT_WIDTH-1:0]   start_total;
  logic [COUNT_WIDTH-1:0]   measured;
  logic signed [COUNT_WIDTH:0] count_error;
  logic signed [COUNT_WIDTH:0] error;
  logic [COUNT_WIDTH:0]     distance;
  logic [SIZE_BITS-1:0]     size;
  logic                     too_slow;
  logic                     hold_seen;
  logic [HISTORY-2:0]       signs;
  logic [SIZE_BITS-1:0]     sizes [HISTORY-1];
  logic [$clog2(HISTORY):0] filled;
  logic                     one_sign;
  logic                     step_due;
  logic                     at_end;

  // Judge the window that closes now, and the error held from the last one
  assign measured    = fb_total - start_total;
  assign count_error = $signed({1'b0, measured}) - $signed((COUNT_WIDTH + 1)'(WINDOW_CYCLES));
  assign too_slow    = error < 0;
  assign distance    = too_slow ? (COUNT_WIDTH + 1)'(-error) : (COUNT_WIDTH + 1)'(error);
  assign size        = distance > (COUNT_WIDTH + 1)'(SIZE_LIMIT) ? SIZE_LIMIT : distance[SIZE_BITS-1:0];
  assign one_sign    = too_slow ? &signs : ~|signs;
  assign step_due    = filled == ($clog2(HISTORY) + 1)'(HISTORY - 1) && one_sign && size >= sizes[HISTORY-2];
  assign at_end      = too_slow ? band == 5'd0 : band == 5'd31;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state        <= IDLE;
      cycles       <= '0;
      start_total  <= '0;
      error        <= '0;
      hold_seen    <= 1'b0;
      signs        <= '0;
      for (int i = 0; i < HISTORY - 1; i++) sizes[i] <= '0;
      filled       <= '0;
      request      <= 1'b0;
      length       <= '0;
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
        filled       <= '0;
        out_of_range <= 1'b0;
        arm          <= 1'b0;
      end else begin
        if (hold) hold_seen <= 1'b1;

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
              hold_seen   <= hold;
            end
          end

          COUNT: begin
            cycles <= cycles + 1'b1;
            if (cycles == CYCLE_BITS'(WINDOW_CYCLES - 1)) begin
              error <= count_error;
              if (hold_seen || count_error == 0) begin
                // Open the next window at once, discarding one the monitor held in
                cycles      <= '0;
                start_total <= fb_total;
                hold_seen   <= hold;
                if (!hold_seen) begin
                  filled <= '0;
                  arm    <= 1'b1;
                end
              end else begin
                state <= DECIDE;
                if (count_error > -ARM_LIMIT && count_error < ARM_LIMIT) arm <= 1'b1;
              end
            end
          end

          DECIDE: begin
            // Size the packet
            length <= LENGTH_WIDTH'(size) * LENGTH_WIDTH'(fll_packet(band, five));
            up     <= too_slow;
            state  <= PACKET;

            // Keep the signs and sizes of the last errors
            if (size <= SIZE_BITS'(1)) begin
              filled <= '0;
            end else if (step_due) begin
              filled <= '0;
              if (at_end) begin
                out_of_range <= 1'b1;
              end else begin
                step   <= 1'b1;
                slower <= !too_slow;
                preset <= 1'b1;
                state  <= PRESET;
                cycles <= '0;
              end
            end else begin
              signs    <= {signs[HISTORY-3:0], too_slow};
              sizes[0] <= size;
              for (int i = 1; i < HISTORY - 1; i++) sizes[i] <= sizes[i-1];
              if (filled != ($clog2(HISTORY) + 1)'(HISTORY - 1)) filled <= filled + 1'b1;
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
