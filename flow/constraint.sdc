# PLL control constraints

current_design pll_control

# Clocks
create_clock -name ref_clk -period 10.0 [get_ports ref_clk]
create_clock -name fb_clk -period 10.0 [get_ports fb_clk]
create_clock -name pclk -period 20.0 [get_ports pclk]

# The three clocks come from unrelated sources, and every crossing between
# them goes through the logic's own synchronisers, toggle captures or Gray
# counts, so no path between two of them is timed.
set_clock_groups -asynchronous \
  -group [get_clocks ref_clk] \
  -group [get_clocks fb_clk] \
  -group [get_clocks pclk]

# Jitter and skew margin
set_clock_uncertainty -setup 0.25 [all_clocks]
set_clock_uncertainty -hold 0.10 [all_clocks]

# Derate cells and nets by 5 %
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# Port budgets, as a share of the period of the port's clock
set io_share 0.3

# APB port
set apb_inputs [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set apb_outputs [get_ports {prdata[*] pready}]
set_input_delay -clock pclk -max [expr {20.0 * $io_share}] $apb_inputs
set_input_delay -clock pclk -min 0.0 $apb_inputs
set_output_delay -clock pclk -max [expr {20.0 * $io_share}] $apb_outputs
set_output_delay -clock pclk -min 0.0 $apb_outputs

# Pump requests leave the PFD after the rising edge of fb and are sampled
# on its falling edge.
set pump_inputs [get_ports {up down}]
set_input_delay -clock fb_clk -max [expr {10.0 * $io_share}] $pump_inputs
set_input_delay -clock fb_clk -min 0.0 $pump_inputs

# Core controls from the reference domain
set ref_outputs [get_ports {band[*] five preset enable trim[*] locked cal_fail}]
set_output_delay -clock ref_clk -max [expr {10.0 * $io_share}] $ref_outputs
set_output_delay -clock ref_clk -min 0.0 $ref_outputs

# The reference monitor launches on the falling edge of fb
set fb_outputs [get_ports ref_lost]
set_output_delay -clock fb_clk -clock_fall -max [expr {10.0 * $io_share}] $fb_outputs
set_output_delay -clock fb_clk -clock_fall -min 0.0 $fb_outputs

# Give hold and bypass a budget against each domain that drives them
foreach {clock edge period ports} {
  ref_clk rise 10.0 {hold bypass}
  fb_clk fall 10.0 {hold bypass}
  pclk rise 20.0 {bypass}
} {
  set edge_option [expr {$edge eq "fall" ? "-clock_fall" : ""}]
  set_output_delay -clock $clock {*}$edge_option -add_delay \
    -max [expr {$period * $io_share}] [get_ports $ports]
  set_output_delay -clock $clock {*}$edge_option -add_delay \
    -min 0.0 [get_ports $ports]
}

# Reset
set_input_delay 0.0 [get_ports rst_n]

# Reset is asserted without a clock and released through a two-flop
# synchroniser in each domain, so no clock times it. Its arrival at the
# synchronisers is still bounded, to one reference period.
set_max_delay 10.0 -ignore_clock_latency -from [get_ports rst_n]

# A release close to an edge is resolved by the synchronisers' second flop,
# so reset has no removal check.
set_false_path -hold -from [get_ports rst_n]

# Drive and load
set_input_transition 0.2 [all_inputs]
set_load 0.02 [all_outputs]
