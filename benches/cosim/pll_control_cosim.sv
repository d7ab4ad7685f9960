// Control logic for co-simulation
`timescale 1ns/1ps

module pll_control_cosim #(
  parameter bit  REFERENCE           = 1'b0,
  parameter real REFERENCE_FIRST_NS  = 3.0,
  parameter real REFERENCE_PERIOD_NS = 10.0,
  parameter int  STOP_AFTER_LOCK     = 5,
  parameter bit  STOP_HIGH           = 1'b1,
  parameter int  LOCK_ALLOWANCE      = 150,
  parameter int  FLAG_ALLOWANCE      = 5,
  parameter int  FINISH_AFTER_FLAG   = 1
) (
  input  logic [3:0]                  from_core,
  output logic [15 + 2 * REFERENCE:0] to_core
);

  localparam real PCLK_HALF_NS = 10.0;

  logic       ref_clk;
  logic       fb_clk;
  logic       up;
  logic       down;
  logic       pclk = 1'b0;
  logic       rst_n;
  logic       psel = 1'b0;
  logic       penable = 1'b0;
  logic       pwrite = 1'b0;
  logic [3:0] paddr = '0;
  logic [7:0] pwdata = '0;
  logic [7:0] prdata;
  logic       pready;
  logic [4:0] band;
  logic       five;
  logic       hold;
  logic       preset;
  logic       bypass;
  logic       enable;
  logic [1:0] trim;
  logic       ref_lost;
  logic       locked;
  logic       cal_fail;
  logic       reference = 1'b0;
  logic       finish = 1'b0;
  int         periods = 0;
  int         held = 0;

  // Keep the vector order of benches/cosim.py
  assign {ref_clk, fb_clk, up, down} = from_core;
  // The bench's own reference and finish come last when asked for
  generate
    if (REFERENCE) begin : with_reference
      assign to_core = {band, five, hold, preset, bypass, enable, trim, ref_lost, locked, cal_fail,
                        rst_n, reference, finish};
    end else begin : without_reference
      assign to_core = {band, five, hold, preset, bypass, enable, trim, ref_lost, locked, cal_fail,
                        rst_n};
    end
  endgenerate

  pll_control logic_under_test (.*);

  always #(PCLK_HALF_NS) pclk = ~pclk;

  // Register access on pclk
  task automatic apb_write(input logic [3:0] address, input logic [7:0] data);
    @(posedge pclk);
    psel <= 1'b1;
    pwrite <= 1'b1;
    paddr <= address;
    pwdata <= data;
    @(posedge pclk);
    penable <= 1'b1;
    @(posedge pclk);
    psel <= 1'b0;
    penable <= 1'b0;
    pwrite <= 1'b0;
  endtask

  task automatic wait_until(input real time_ns);
    if ($realtime < time_ns) #(time_ns - $realtime);
  endtask

  // Reset and the register writes of the run
  // A fall at time zero resets every flop, as at power-up
  initial begin
    rst_n = 1'b0;
    `include "cosim_writes.svh"
  end

  // Stop the reference once lock has been held
  // The reference stops after its STOP_AFTER_LOCK-th rising edge that finds locked high,
  // and stays high or falls half a period later. finish rises FINISH_AFTER_FLAG periods
  // after ref_lost, or FLAG_ALLOWANCE periods after the stop without it, or at once if
  // lock has not come within LOCK_ALLOWANCE periods, so that the analog run can end.
  initial if (REFERENCE) begin
    #(REFERENCE_FIRST_NS);
    forever begin
      reference = 1'b1;
      periods = periods + 1;
      if (locked) held = held + 1;
      if (held == STOP_AFTER_LOCK || periods == LOCK_ALLOWANCE) break;
      #(REFERENCE_PERIOD_NS / 2) reference = 1'b0;
      #(REFERENCE_PERIOD_NS / 2);
    end
    if (held == STOP_AFTER_LOCK) begin
      if (!STOP_HIGH) #(REFERENCE_PERIOD_NS / 2) reference = 1'b0;
      repeat (10 * FLAG_ALLOWANCE) if (!ref_lost) #(REFERENCE_PERIOD_NS / 10);
      if (ref_lost) #(FINISH_AFTER_FLAG * REFERENCE_PERIOD_NS);
    end
    finish = 1'b1;
  end

endmodule
