* PLL core
.subckt pll_core ref enable reset_b preset hold bypass five band0 band1 band2 band3 band4
+ trim0 trim1 fll_up fll_down ref_lost fb_o up_o down_o out vdd vss

* Bias and loop
xbias enable ibias_pump ibias_vco vmid vdd vss bias
xpfd ref fb up up_b down down_b vdd vss pfd
xcp up up_b down down_b hold preset trim0 trim1 fll_up fll_down ibias_pump vmid vctrl vdd vss charge_pump
xlf vctrl vss loop_filter
xvco vctrl band0 band1 band2 band3 band4 ibias_vco enable preset clk vdd vss vco

* Feedback divider, N = 2 x (4 or 5)
xsplit clk clk_p clk_n vdd vss phase_splitter
xdiv2 clk_p clk_n clk_half vdd vss steering_divider
xdiv45 clk_half five fb vdd vss divider45

* Output path
xmux clk ref bypass ref_lost enable reset_b clk_sel vdd vss clock_mux
xdrv clk_sel out vdd vss output_driver

* Buffers to the logic
xbuf_fb fb vss vss vdd vdd fb_o sky130_fd_sc_hd__buf_2
xbuf_up up vss vss vdd vdd up_o sky130_fd_sc_hd__buf_2
xbuf_down down vss vss vdd vdd down_o sky130_fd_sc_hd__buf_2

* Wires between blocks
cwclk clk vss 4f
cwclk_p clk_p vss 2f
cwclk_n clk_n vss 2f
cwclk_half clk_half vss 2f
cwfb fb vss 4f
cwref ref vss 4f
cwup up vss 2f
cwup_b up_b vss 2f
cwdown down vss 2f
cwdown_b down_b vss 2f
cwvctrl vctrl vss 3f
cwibias_pump ibias_pump vss 3f
cwibias_vco ibias_vco vss 3f
cwvmid vmid vss 3f
cwclk_sel clk_sel vss 2f
cwout out vss 5f
.ends pll_core
