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
  parameter int  FINISH_AFTER_FLAG   = 1,
  parameter bit  FLL_START           = 1'b0,
  parameter int  FLL_BAND            = 16,
  parameter bit  FLL_FIVE            = 1'b1,
  parameter int  FLL_ERROR           = 0,
  parameter real FLL_START_NS        = 100.0
) (
  input  logic [3:0]                  from_core,
  output logic [17 + 2 * REFERENCE:0] to_core
);

  `include "pump_trim.svh"
  `include "fll_table.svh"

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
  logic       fll_up;
  logic       fll_down;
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
      assign to_core = {band, five, hold, preset, bypass, enable, trim, fll_up, fll_down, ref_lost,
                        locked, cal_fail, rst_n, reference, finish};
    end else begin : without_reference
      assign to_core = {band, five, hold, preset, bypass, enable, trim, fll_up, fll_down, ref_lost,
                        locked, cal_fail, rst_n};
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

  // Start in the fallback, as a bench stimulus
  // FLL_START_NS after reset is released, the logic's flops are given the
  // state that the fallback holds just after a window has closed with count
  // error FLL_ERROR on band FLL_BAND, with FLL written and five at FLL_FIVE.
  // The first packet, of |FLL_ERROR| * fll_packet(band, five) fb cycles,
  // then starts within a few reference cycles. Nothing in rtl/ takes part.
  localparam int FLL_SIZE = FLL_ERROR < 0 ? (-FLL_ERROR > 127 ? 127 : -FLL_ERROR)
                                          : (FLL_ERROR > 127 ? 127 : FLL_ERROR);
  localparam bit FLL_ARMED = FLL_ERROR > -64 && FLL_ERROR < 64;

  task automatic deposit_fallback();
    // Registers and the copies that carry them, so that no write seems to move
    logic_under_test.registers.five = FLL_FIVE;
    logic_under_test.registers.fll = 1'b1;
    logic_under_test.config_transfer.sent[1] = FLL_FIVE;
    logic_under_test.config_transfer.sent[14] = 1'b1;
    logic_under_test.config_transfer.q[1] = FLL_FIVE;
    logic_under_test.config_transfer.q[14] = 1'b1;

    // Sequencer in the fallback on the band
    logic_under_test.control.five_last = FLL_FIVE;
    logic_under_test.control.five_o = FLL_FIVE;
    logic_under_test.control.fll_last = 1'b1;
    logic_under_test.control.state = logic_under_test.control.FALLBACK;
    logic_under_test.control.cycles = '0;
    logic_under_test.control.band = 5'(FLL_BAND);
    logic_under_test.control.code = 5'(FLL_BAND);
    logic_under_test.control.end_code = FLL_BAND == 0 || FLL_BAND == 31;
    logic_under_test.control.trim = pump_trim(5'(FLL_BAND));
    logic_under_test.control.enable_o = 1'b1;
    logic_under_test.control.search_run = 1'b0;
    logic_under_test.control.track = 1'b0;
    logic_under_test.control.searching = 1'b0;
    logic_under_test.control.fll_run = 1'b1;
    logic_under_test.control.hold = 1'b1;
    logic_under_test.control.preset = 1'b0;
    logic_under_test.control.losses = '0;

    // Fallback just after the window closed, and the monitor armed near the target
    logic_under_test.fallback.run_length = '0;
    logic_under_test.fallback.cycles = '0;
    logic_under_test.fallback.request = 1'b0;
    logic_under_test.fallback.preset = 1'b0;
    logic_under_test.fallback.out_of_range = 1'b0;
    logic_under_test.fallback.arm = FLL_ARMED;
    logic_under_test.monitor_arm = FLL_ARMED;
    logic_under_test.fallback.counts = 7'(FLL_SIZE);
    logic_under_test.fallback.per_count = fll_packet(5'(FLL_BAND), FLL_FIVE);
    logic_under_test.fallback.up = FLL_ERROR < 0;
    logic_under_test.fallback.state = FLL_ERROR == 0 ? logic_under_test.fallback.GAP
                                                     : logic_under_test.fallback.PACKET;
  endtask

  initial if (FLL_START) begin
    @(posedge rst_n);
    #(FLL_START_NS);
    @(posedge ref_clk);
    #0.001;
    deposit_fallback();
  end

endmodule
