// PLL control logic
`timescale 1ns/1ps

module pll_control #(
  parameter int WAIT_CYCLES        = 32,
  parameter int SETTLE_CYCLES      = 8,
  parameter int BYPASS_ENABLE_HOLD = 4,
  parameter int FLL_WINDOW_CYCLES  = 256
) (
  input  logic       ref_clk,
  input  logic       fb_clk,
  input  logic       pclk,
  input  logic       rst_n,

  input  logic       psel,
  input  logic       penable,
  input  logic       pwrite,
  input  logic [3:0] paddr,
  input  logic [7:0] pwdata,
  output logic [7:0] prdata,
  output logic       pready,

  input  logic       up,
  input  logic       down,

  output logic [4:0] band,
  output logic       five,
  output logic       hold,
  output logic       preset,
  output logic       bypass,
  output logic       enable,
  output logic [1:0] trim,
  output logic       fll_up,
  output logic       fll_down,
  output logic       ref_lost,
  output logic       locked,
  output logic       cal_fail
);

  localparam int COUNT_WIDTH = 10;
  localparam int PUMP_WIDTH  = 4;

  logic                   ref_rst_n;
  logic                   fb_rst_n;
  logic                   pclk_rst_n;
  logic [15:0]            config_pclk;
  logic [15:0]            config_sent;
  logic                   config_busy;
  logic [15:0]            config_ref;
  logic                   bypass_from_register;
  logic                   cfg_enable;
  logic                   cfg_five;
  logic                   cfg_bypass;
  logic                   cfg_fll;
  logic                   bypass_ref;
  logic [4:0]             cfg_band_value;
  logic                   cfg_band_override;
  logic [1:0]             cfg_window;
  logic                   cfg_trim_override;
  logic [1:0]             cfg_trim_value;
  logic                   cfg_restart_toggle;
  logic [COUNT_WIDTH-1:0] edges_gray;
  logic [PUMP_WIDTH-1:0]  pumps_gray;
  logic [COUNT_WIDTH-1:0] fb_total;
  logic [PUMP_WIDTH-1:0]  pump_total;
  logic                   search_run;
  logic [4:0]             search_code;
  logic                   search_done;
  logic [4:0]             search_chosen;
  logic                   track;
  logic                   lost;
  logic                   timeout;
  logic                   steady;
  logic                   fll_run;
  logic                   fll_preset;
  logic                   fll_step;
  logic                   fll_slower;
  logic                   out_of_range;
  logic                   fll_arm;
  logic                   packet_request;
  logic [6:0]             packet_counts;
  logic [3:0]             packet_per_count;
  logic                   packet_up;
  logic                   packet_acknowledge;
  logic                   packet_acknowledge_ref;
  logic                   packet_up_on;
  logic                   packet_down_on;
  logic                   sequencer_hold;
  logic                   monitor_hold;
  logic                   monitor_arm;
  logic                   pump_high;
  logic                   ref_lost_ref;
  logic                   searching;
  logic [4:0]             code;
  logic [4:0]             code_pclk;
  logic                   locked_pclk;
  logic                   ref_lost_pclk;
  logic                   cal_fail_pclk;
  logic                   searching_pclk;
  logic                   fll_active_pclk;
  logic                   out_of_range_pclk;

  // Synchronise reset into each domain
  reset_sync ref_reset (.clk(ref_clk), .rst_n(rst_n), .rst_n_sync(ref_rst_n));
  reset_sync fb_reset (.clk(fb_clk), .rst_n(rst_n), .rst_n_sync(fb_rst_n));
  reset_sync pclk_reset (.clk(pclk), .rst_n(rst_n), .rst_n_sync(pclk_rst_n));

  // Registers
  pll_registers registers (
    .pclk         (pclk),
    .rst_n        (pclk_rst_n),
    .psel         (psel),
    .penable      (penable),
    .pwrite       (pwrite),
    .paddr        (paddr),
    .pwdata       (pwdata),
    .prdata       (prdata),
    .pready       (pready),
    .config_bus   (config_pclk),
    .restart_sent (config_sent[15]),
    .locked       (locked_pclk),
    .ref_lost     (ref_lost_pclk),
    .cal_fail     (cal_fail_pclk),
    .searching    (searching_pclk),
    .fll_active   (fll_active_pclk),
    .out_of_range (out_of_range_pclk),
    .code         (code_pclk)
  );

  // Carry the controls into the reference domain
  bus_handshake #(
    .WIDTH      (16),
    .RESET_VALUE(16'b0000_0000_0000_0011)
  ) config_transfer (
    .source_clk       (pclk),
    .source_rst_n     (pclk_rst_n),
    .source_data      (config_pclk),
    .sent             (config_sent),
    .busy             (config_busy),
    .destination_clk  (ref_clk),
    .destination_rst_n(ref_rst_n),
    .q                (config_ref)
  );

  assign {cfg_restart_toggle, cfg_fll, cfg_trim_value, cfg_trim_override, cfg_window,
          cfg_band_override, cfg_band_value, cfg_bypass, cfg_five, cfg_enable} = config_ref;

  // Count divided edges and pump requests
  fb_counter #(
    .EDGE_WIDTH(COUNT_WIDTH),
    .PUMP_WIDTH(PUMP_WIDTH)
  ) counter (
    .fb_clk    (fb_clk),
    .rst_n     (fb_rst_n),
    .up        (up),
    .down      (down),
    .edges_gray(edges_gray),
    .pumps_gray(pumps_gray),
    .pump_high (pump_high)
  );

  gray_sync #(.WIDTH(COUNT_WIDTH)) edges_sync (
    .clk  (ref_clk),
    .rst_n(ref_rst_n),
    .gray (edges_gray),
    .count(fb_total)
  );

  gray_sync #(.WIDTH(PUMP_WIDTH)) pumps_sync (
    .clk  (ref_clk),
    .rst_n(ref_rst_n),
    .gray (pumps_gray),
    .count(pump_total)
  );

  // Search, lock detection and sequencing
  band_search #(
    .SETTLE_CYCLES(SETTLE_CYCLES),
    .COUNT_CYCLES (64),
    .COUNT_WIDTH  (COUNT_WIDTH)
  ) search (
    .clk         (ref_clk),
    .rst_n       (ref_rst_n),
    .run         (search_run),
    .fb_total    (fb_total),
    .code        (search_code),
    .done        (search_done),
    .chosen      (search_chosen)
  );

  lock_detect #(
    .COUNT_WIDTH(COUNT_WIDTH),
    .PUMP_WIDTH (PUMP_WIDTH)
  ) detect (
    .clk          (ref_clk),
    .rst_n        (ref_rst_n),
    .run          (track),
    .window_select(cfg_window),
    .fb_total     (fb_total),
    .pump_total   (pump_total),
    .locked       (locked),
    .lost         (lost),
    .timeout      (timeout),
    .steady       (steady)
  );

  sync_bit ref_lost_sync (.clk(ref_clk), .rst_n(ref_rst_n), .d(ref_lost), .q(ref_lost_ref));

  sequencer #(
    .WAIT_CYCLES       (WAIT_CYCLES),
    .BYPASS_ENABLE_HOLD(BYPASS_ENABLE_HOLD)
  ) control (
    .clk           (ref_clk),
    .rst_n         (ref_rst_n),
    .enable        (cfg_enable),
    .five          (cfg_five),
    .bypass        (cfg_bypass),
    .fll           (cfg_fll),
    .restart_toggle(cfg_restart_toggle),
    .band_override (cfg_band_override),
    .band_value    (cfg_band_value),
    .trim_override (cfg_trim_override),
    .trim_value    (cfg_trim_value),
    .ref_lost      (ref_lost_ref),
    .search_run    (search_run),
    .search_code   (search_code),
    .search_done   (search_done),
    .search_chosen (search_chosen),
    .track         (track),
    .lost          (lost),
    .timeout       (timeout),
    .steady        (steady),
    .fll_run       (fll_run),
    .fll_preset    (fll_preset),
    .fll_step      (fll_step),
    .fll_slower    (fll_slower),
    .out_of_range  (out_of_range),
    .enable_o      (enable),
    .five_o        (five),
    .bypass_o      (bypass_ref),
    .preset        (preset),
    .hold          (sequencer_hold),
    .band          (band),
    .trim          (trim),
    .cal_fail      (cal_fail),
    .searching     (searching),
    .code          (code)
  );

  // Run the frequency-locked fallback
  frequency_loop #(
    .SETTLE_CYCLES(SETTLE_CYCLES),
    .WINDOW_CYCLES(FLL_WINDOW_CYCLES),
    .COUNT_WIDTH  (COUNT_WIDTH)
  ) fallback (
    .clk         (ref_clk),
    .rst_n       (ref_rst_n),
    .run         (fll_run),
    .five        (five),
    .band        (band),
    .fb_total    (fb_total),
    .acknowledge (packet_acknowledge_ref),
    .request     (packet_request),
    .counts      (packet_counts),
    .per_count   (packet_per_count),
    .up          (packet_up),
    .preset      (fll_preset),
    .step        (fll_step),
    .slower      (fll_slower),
    .out_of_range(out_of_range),
    .arm         (fll_arm)
  );

  packet_timer packet (
    .fb_clk     (fb_clk),
    .rst_n      (fb_rst_n),
    .request    (packet_request),
    .counts     (packet_counts),
    .per_count  (packet_per_count),
    .up         (packet_up),
    .stop       (ref_lost),
    .acknowledge(packet_acknowledge),
    .up_on      (packet_up_on),
    .down_on    (packet_down_on)
  );

  sync_bit packet_end_sync (.clk(ref_clk), .rst_n(ref_rst_n), .d(packet_acknowledge), .q(packet_acknowledge_ref));

  // Watch the reference in lock, and in the fallback once its count is near
  // The arm leaves a flop of its own, so that no gate feeds its synchroniser.
  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) monitor_arm <= 1'b0;
    else monitor_arm <= locked || fll_arm;
  end

  ref_monitor monitor (
    .ref_clk   (ref_clk),
    .ref_rst_n (ref_rst_n),
    .fb_clk    (fb_clk),
    .fb_rst_n  (fb_rst_n),
    .arm       (monitor_arm),
    .watch_pump(locked),
    .pump_high (pump_high),
    .hold      (monitor_hold),
    .ref_lost  (ref_lost)
  );

  assign hold = sequencer_hold | monitor_hold;

  // End a packet at once when the reference is lost
  // The monitor's first unanswered edge cannot do it here. Unlike in lock, fb
  // runs at its own rate in the fallback, and while it is faster than the
  // reference one edge in every few goes unanswered with the reference
  // running. Two in a row, which raise ref_lost, never do while fb stays
  // under twice the reference, and the monitor is armed only then.
  assign fll_up   = packet_up_on & ~ref_lost;
  assign fll_down = packet_down_on & ~ref_lost;

  // Take bypass from the register while the reference is lost
  // The reference domain is frozen then, so a write of bypass could not
  // reach the mux, which has already cleared its reference side. The pin
  // stays with the register until the reference domain has acknowledged the
  // latest values, so the sequencer's copy agrees with it at the hand-back.
  always_ff @(posedge pclk or negedge pclk_rst_n) begin
    if (!pclk_rst_n) bypass_from_register <= 1'b0;
    else bypass_from_register <= ref_lost_pclk || (bypass_from_register && config_busy);
  end

  assign bypass = ref_lost || bypass_from_register ? config_pclk[2] : bypass_ref;

  // Return the status to pclk
  sync_bit locked_sync (.clk(pclk), .rst_n(pclk_rst_n), .d(locked), .q(locked_pclk));
  sync_bit ref_lost_status (.clk(pclk), .rst_n(pclk_rst_n), .d(ref_lost), .q(ref_lost_pclk));
  sync_bit cal_fail_sync (.clk(pclk), .rst_n(pclk_rst_n), .d(cal_fail), .q(cal_fail_pclk));
  sync_bit searching_sync (.clk(pclk), .rst_n(pclk_rst_n), .d(searching), .q(searching_pclk));
  sync_bit fll_active_sync (.clk(pclk), .rst_n(pclk_rst_n), .d(fll_run), .q(fll_active_pclk));
  sync_bit out_of_range_sync (.clk(pclk), .rst_n(pclk_rst_n), .d(out_of_range), .q(out_of_range_pclk));

  bus_handshake #(.WIDTH(5)) code_transfer (
    .source_clk       (ref_clk),
    .source_rst_n     (ref_rst_n),
    .source_data      (code),
    .sent             (),
    .busy             (),
    .destination_clk  (pclk),
    .destination_rst_n(pclk_rst_n),
    .q                (code_pclk)
  );

endmodule
