// Bus capture on a toggle
`timescale 1ns/1ps

// The source flips toggle in the same cycle that it changes data and keeps
// data still until the next flip. The bus is sampled once the synchronised
// toggle has moved, so it crosses only while stable.
module bus_capture #(
  parameter int WIDTH = 8,
  parameter logic [WIDTH-1:0] RESET_VALUE = '0
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             toggle,
  input  logic [WIDTH-1:0] data,
  output logic [WIDTH-1:0] q
);

  logic toggle_sync;
  logic toggle_seen;

  sync_bit toggle_sync_bit (
    .clk  (clk),
    .rst_n(rst_n),
    .d    (toggle),
    .q    (toggle_sync)
  );

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      toggle_seen <= 1'b0;
      q           <= RESET_VALUE;
    end else begin
      toggle_seen <= toggle_sync;
      if (toggle_sync != toggle_seen) q <= data;
    end
  end

endmodule
