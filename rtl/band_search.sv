// Band search
`timescale 1ns/1ps

// A higher code runs slower, so a trial bit is kept while the ring is still
// too fast. The search then compares the final code with its slower
// neighbour and keeps the one whose count is nearer the target. It starts
// when run rises and stops at once when run falls, so only the search that
// the sequencer started can raise done.
module band_search #(
  parameter int SETTLE_CYCLES = 8,
  parameter int COUNT_CYCLES  = 64,
  parameter int COUNT_WIDTH   = 10
) (
  input  logic                   clk,
  input  logic                   rst_n,
  input  logic                   run,
  input  logic [COUNT_WIDTH-1:0] fb_total,
  output logic [4:0]             code,
  output logic                   done,
  output logic [4:0]             chosen
);

  localparam logic [COUNT_WIDTH-1:0] TARGET = COUNT_WIDTH'(COUNT_CYCLES);

  // Wait out the band register and the count synchroniser as well, so the
  // ring gets its full settling time between the band pins and the count.
  localparam int LATENCY = 3;
  localparam int CYCLE_BITS = $clog2(SETTLE_CYCLES + LATENCY + COUNT_CYCLES);

  typedef enum logic [1:0] {IDLE, SETTLE, COUNT, DECIDE} state_t;

  state_t                 state;
  logic                   run_last;
  logic [CYCLE_BITS-1:0]  cycles;
  logic [2:0]             bit_index;
  logic                   neighbour;
  logic [4:0]             final_code;
  logic [COUNT_WIDTH-1:0] start_total;
  logic [COUNT_WIDTH-1:0] measured;
  logic                   too_fast;
  logic [4:0]             trial_bit;
  logic [4:0]             kept;
  logic [COUNT_WIDTH-1:0] count_final;
  logic [COUNT_WIDTH-1:0] count_slower;
  logic [COUNT_WIDTH-1:0] distance_final;
  logic [COUNT_WIDTH-1:0] distance_slower;
  logic                   slower_nearer;

  assign measured  = fb_total - start_total;
  assign too_fast  = measured > TARGET;
  assign trial_bit = 5'b00001 << bit_index;
  assign kept      = too_fast ? code : (code & ~trial_bit);

  assign distance_final  = count_final > TARGET ? count_final - TARGET : TARGET - count_final;
  assign distance_slower = count_slower > TARGET ? count_slower - TARGET : TARGET - count_slower;
  assign slower_nearer   = final_code != 5'd31 && distance_slower < distance_final;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state        <= IDLE;
      run_last     <= 1'b0;
      cycles       <= '0;
      bit_index    <= 3'd4;
      neighbour    <= 1'b0;
      final_code   <= '0;
      code         <= 5'b10000;
      done         <= 1'b0;
      chosen       <= '0;
      start_total  <= '0;
      count_final  <= '0;
      count_slower <= '0;
    end else begin
      done     <= 1'b0;
      run_last <= run;

      if (!run) begin
        // Abort, and offer the first trial code to the next search
        state <= IDLE;
        code  <= 5'b10000;
      end else if (!run_last) begin
        // Start from the top bit
        state     <= SETTLE;
        cycles    <= '0;
        bit_index <= 3'd4;
        neighbour <= 1'b0;
        code      <= 5'b10000;
      end else begin
        case (state)
          IDLE: ;

          SETTLE: begin
            if (cycles == CYCLE_BITS'(SETTLE_CYCLES + LATENCY - 1)) begin
              state       <= COUNT;
              cycles      <= '0;
              start_total <= fb_total;
            end else begin
              cycles <= cycles + 1'b1;
            end
          end

          COUNT: begin
            cycles <= cycles + 1'b1;
            if (cycles == CYCLE_BITS'(COUNT_CYCLES - 1)) begin
              cycles <= '0;
              state  <= SETTLE;

              if (neighbour) begin
                // Store the neighbour's count
                state <= DECIDE;
                if (final_code == 5'd0) count_final <= measured;
                else count_slower <= measured;
              end else begin
                // Keep or drop the trial bit
                if (too_fast) count_final <= measured;
                else if (bit_index == 3'd0) count_slower <= measured;

                if (bit_index != 3'd0) begin
                  bit_index <= bit_index - 1'b1;
                  code      <= kept | (trial_bit >> 1);
                end else begin
                  final_code <= kept;
                  if (kept == 5'd0) begin
                    neighbour <= 1'b1;
                    code      <= 5'd0;
                  end else if (kept[0] && kept != 5'd31) begin
                    neighbour <= 1'b1;
                    code      <= kept + 5'd1;
                  end else begin
                    state <= DECIDE;
                  end
                end
              end
            end
          end

          DECIDE: begin
            state  <= IDLE;
            done   <= 1'b1;
            code   <= slower_nearer ? final_code + 5'd1 : final_code;
            chosen <= slower_nearer ? final_code + 5'd1 : final_code;
          end

          default: state <= IDLE;
        endcase
      end
    end
  end

endmodule
