// Reset test of pll_control
`timescale 1ns/1ps

module reset_tb;

  logic       ref_clk = 1'b0;
  logic       fb_clk = 1'b0;
  logic       pclk = 1'b0;
  logic       rst_n;
  logic       psel = 1'b0;
  logic       penable = 1'b0;
  logic       pwrite = 1'b0;
  logic [3:0] paddr = 4'h0;
  logic [7:0] pwdata = 8'h00;
  logic       up = 1'b0;
  logic       down = 1'b0;
  logic       ref_on = 1'b1;
  logic       sampling = 1'b0;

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

  integer unknown = 0;
  integer samples = 0;
  integer locks = 0;
  integer flags = 0;

  pll_control dut (
    .ref_clk, .fb_clk, .pclk, .rst_n,
    .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready,
    .up, .down,
    .band, .five, .hold, .preset, .bypass, .enable, .trim, .fll_up, .fll_down, .ref_lost, .locked,
    .cal_fail
  );

  wire [25:0] outputs = {prdata, pready, band, five, hold, preset, bypass, enable, trim, fll_up,
                         fll_down, ref_lost, locked, cal_fail};

  // Run the clocks
  // fb runs 200 ps behind the reference grid while enable is high, as a loop
  // in lock would, and keeps running when the reference stops. up pulses for
  // 300 ps at each reference edge.
  always #5 if (ref_on) ref_clk = ~ref_clk;
  always #10 pclk = ~pclk;
  initial begin
    #0.2;
    forever #5 fb_clk = enable && !fb_clk;
  end
  always @(posedge ref_clk) begin
    up <= 1'b1;
    up <= #0.3 1'b0;
  end

  // Count unknown output bits at every clock edge
  always @(posedge ref_clk) if (!sampling) sampling <= 1'b1;
  always @(ref_clk or fb_clk or pclk) begin
    if (sampling) begin
      samples = samples + 1;
      for (int i = 0; i < 26; i++) begin
        if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
          if (unknown == 0) $display("first unknown output bit %0d at %t", i, $realtime);
          unknown = unknown + 1;
        end
      end
    end
  end
  always @(posedge locked) locks = locks + 1;
  always @(posedge ref_lost) flags = flags + 1;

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

  task automatic apb_read(input logic [3:0] address);
    @(posedge pclk);
    psel <= 1'b1;
    pwrite <= 1'b0;
    paddr <= address;
    @(posedge pclk);
    penable <= 1'b1;
    @(posedge pclk);
    psel <= 1'b0;
    penable <= 1'b0;
  endtask

  initial begin
    // Assert reset, then release it off the clock grid
    #0.5 rst_n = 1'b0;
    #43.2 rst_n = 1'b1;
    #200;
    for (int address = 0; address < 6; address++) apb_read(address[3:0]);

    // Search, lock, then lose the reference
    #9000;
    ref_on = 1'b0;
    #200 ref_on = 1'b1;
    #2000;

    // Reset in the middle of the new search
    #1.3 rst_n = 1'b0;
    #27.1 rst_n = 1'b1;
    #3000;
    for (int address = 0; address < 6; address++) apb_read(address[3:0]);

    // Force the fallback, which follows a new search
    apb_write(4'h0, 8'h13);
    #8000;
    for (int address = 0; address < 6; address++) apb_read(address[3:0]);

    $display("samples = %0d", samples);
    $display("locks = %0d", locks);
    $display("flags = %0d", flags);
    $display("fallback = %0d", dut.fll_active_pclk);
    $display("unknown_outputs = %0d", unknown);
    $display("reset test done");
    $finish;
  end

endmodule
