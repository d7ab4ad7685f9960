// Bus transfer by request and acknowledge
`timescale 1ns/1ps

// The source keeps a sent copy of its data and flips request to offer it. The
// destination captures the copy once the synchronised request has moved, and
// answers by flipping acknowledge a cycle later, after whatever it drives from
// the copy has taken the new value. The sent copy holds still until the
// acknowledge returns, so the bus crosses only while stable. Data that changes
// meanwhile is sent next, so the destination always ends on the latest value.
module bus_handshake #(
  parameter int WIDTH = 8,
  parameter logic [WIDTH-1:0] RESET_VALUE = '0
) (
  input  logic             source_clk,
  input  logic             source_rst_n,
  input  logic [WIDTH-1:0] source_data,
  output logic [WIDTH-1:0] sent,
  output logic             busy,

  input  logic             destination_clk,
  input  logic             destination_rst_n,
  output logic [WIDTH-1:0] q
);

  logic request;
  logic acknowledge;
  logic acknowledge_sync;
  logic request_sync;
  logic request_seen;
  logic idle;

  // Offer the latest data once the last transfer is answered
  sync_bit acknowledge_sync_bit (
    .clk  (source_clk),
    .rst_n(source_rst_n),
    .d    (acknowledge),
    .q    (acknowledge_sync)
  );

  assign idle = request == acknowledge_sync;
  assign busy = !idle || source_data != sent;

  always_ff @(posedge source_clk or negedge source_rst_n) begin
    if (!source_rst_n) begin
      request <= 1'b0;
      sent    <= RESET_VALUE;
    end else if (idle && source_data != sent) begin
      request <= ~request;
      sent    <= source_data;
    end
  end

  // Capture and answer
  sync_bit request_sync_bit (
    .clk  (destination_clk),
    .rst_n(destination_rst_n),
    .d    (request),
    .q    (request_sync)
  );

  always_ff @(posedge destination_clk or negedge destination_rst_n) begin
    if (!destination_rst_n) begin
      request_seen <= 1'b0;
      acknowledge  <= 1'b0;
      q            <= RESET_VALUE;
    end else begin
      request_seen <= request_sync;
      acknowledge  <= request_seen;
      if (request_sync != request_seen) q <= sent;
    end
  end

endmodule
