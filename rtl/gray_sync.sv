// Gray count synchroniser
`timescale 1ns/1ps

// A Gray count changes one bit an edge, so a sample taken at any time reads
// either the old or the new count.
module gray_sync #(
  parameter int WIDTH = 10
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic [WIDTH-1:0] gray,
  output logic [WIDTH-1:0] count
);

  logic [WIDTH-1:0] meta;
  logic [WIDTH-1:0] stable;
  logic [WIDTH-1:0] binary;

  // Convert Gray to binary
  function automatic logic [WIDTH-1:0] gray_to_binary(input logic [WIDTH-1:0] value);
    for (int i = 0; i < WIDTH; i++) gray_to_binary[i] = ^(value >> i);
  endfunction

  assign binary = gray_to_binary(stable);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      meta   <= '0;
      stable <= '0;
      count  <= '0;
    end else begin
      meta   <= gray;
      stable <= meta;
      count  <= binary;
    end
  end

endmodule
