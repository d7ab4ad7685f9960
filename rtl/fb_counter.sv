// Divided clock counters
`timescale 1ns/1ps

module fb_counter #(
  parameter int EDGE_WIDTH = 10,
  parameter int PUMP_WIDTH = 4
) (
  input  logic                  fb_clk,
  input  logic                  rst_n,
  input  logic                  up,
  input  logic                  down,
  output logic [EDGE_WIDTH-1:0] edges_gray,
  output logic [PUMP_WIDTH-1:0] pumps_gray,
  output logic                  pump_high
);

  logic [EDGE_WIDTH-1:0] edges;
  logic [EDGE_WIDTH-1:0] edges_next;
  logic [PUMP_WIDTH-1:0] pumps;
  logic [PUMP_WIDTH-1:0] pumps_next;
  logic                  up_high;
  logic                  down_high;

  assign edges_next = edges + 1'b1;
  assign pumps_next = pumps + 1'b1;
  assign pump_high  = up_high || down_high;

  // Count rising edges
  always_ff @(posedge fb_clk or negedge rst_n) begin
    if (!rst_n) begin
      edges      <= '0;
      edges_gray <= '0;
    end else begin
      edges      <= edges_next;
      edges_gray <= edges_next ^ (edges_next >> 1);
    end
  end

  // Count pump requests seen at falling edges
  // The sample flops resolve a request that moves at the falling edge before
  // the count uses it, one divided period later. up and down have a flop
  // each, so that no gate lies between the pins and the samples.
  always_ff @(negedge fb_clk or negedge rst_n) begin
    if (!rst_n) begin
      up_high    <= 1'b0;
      down_high  <= 1'b0;
      pumps      <= '0;
      pumps_gray <= '0;
    end else begin
      up_high   <= up;
      down_high <= down;
      if (pump_high) begin
        pumps      <= pumps_next;
        pumps_gray <= pumps_next ^ (pumps_next >> 1);
      end
    end
  end

endmodule
