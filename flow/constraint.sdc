# PLL control constraints

current_design pll_control

# Clocks
# fb is timed at the fastest rate that a band search can produce. The ring's
# top frequency is 2.23 GHz at the fast corner (code 0, vctrl at vdd, the
# divider bench), and the smallest ratio is 8, so fb can reach 279 MHz
# (3.59 ns). The period is rounded down to 3.5 ns.
create_clock -name ref_clk -period 10.0 [get_ports ref_clk]
create_clock -name fb_clk -period 3.5 [get_ports fb_clk]
create_clock -name pclk -period 20.0 [get_ports pclk]
set ref_period [get_property [get_clocks ref_clk] period]
set fb_period [get_property [get_clocks fb_clk] period]
set pclk_period [get_property [get_clocks pclk] period]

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
set_input_delay -clock pclk -max [expr {$pclk_period * $io_share}] $apb_inputs
set_input_delay -clock pclk -min 0.0 $apb_inputs
set_output_delay -clock pclk -max [expr {$pclk_period * $io_share}] $apb_outputs
set_output_delay -clock pclk -min 0.0 $apb_outputs

# Core controls from the reference domain
set ref_outputs [get_ports {band[*] five preset enable trim[*] locked cal_fail}]
set_output_delay -clock ref_clk -max [expr {$ref_period * $io_share}] $ref_outputs
set_output_delay -clock ref_clk -min 0.0 $ref_outputs

# The reference monitor launches on the falling edge of fb
set_output_delay -clock fb_clk -clock_fall -max [expr {$fb_period * $io_share}] [get_ports ref_lost]
set_output_delay -clock fb_clk -clock_fall -min 0.0 [get_ports ref_lost]

# hold and bypass are gated from flops of two or three domains, and fll_up and
# fll_down from the packet's flops and ref_lost. The core takes them without a
# clock (the pump's switches, the mux's synchronisers), so every path to them
# is bounded by the budget of the fastest clock instead.
set mixed_outputs [get_ports {hold bypass fll_up fll_down}]
set_max_delay -ignore_clock_latency [expr {$fb_period * (1 - $io_share)}] -to $mixed_outputs
set_min_delay -ignore_clock_latency 0.0 -to $mixed_outputs

# Pump requests
# up and down come from the PFD with no clock of the logic. Each has one
# flop, the first of a synchroniser on the falling edge of fb, and its input
# is kept within 1 ns of the pin, so that the sample is taken at the edge
# that the lock test means.
set pump_samples [get_pins {counter.up_high*/D counter.down_high*/D}]
set_input_delay 0.0 [get_ports {up down}]
set_max_delay -ignore_clock_latency 1.0 -from [get_ports {up down}] -to $pump_samples
set_min_delay -ignore_clock_latency 0.0 -from [get_ports {up down}] -to $pump_samples

# Synchronisers
# The first flop of every bit synchroniser and reset synchroniser may go
# metastable and is resolved by the second, so nothing into it is timed.
set sync_inputs [get_pins {*.meta$*/D}]
set_false_path -to $sync_inputs

# Bus crossings
# Each bus is bounded by the shorter period of its two clocks. A Gray count
# changes one bit an edge, and that bound keeps the skew between its bits
# under one edge. A handshake bus holds still from its request to its
# acknowledge, and the bound keeps it well inside that. Hold on them is
# bounded at zero, since no edge of the other clock relates to them.
foreach {from to capture} {
  fb_clk ref_clk {edges_sync.meta[*]$*/D pumps_sync.meta[*]$*/D}
  ref_clk fb_clk {monitor.sample[*]$*/D packet.counts_left[*]$*/D packet.counts_less[*]$*/D packet.cycles_left[*]$*/D packet.count_end$*/D packet.cycle_end$*/D packet.up_on$*/D packet.down_on$*/D}
  pclk ref_clk {config_transfer.q[*]$*/D}
  ref_clk pclk {code_transfer.q[*]$*/D}
} {
  set bound [expr {min([get_property [get_clocks $from] period], [get_property [get_clocks $to] period])}]
  set pins [get_pins $capture]
  if {[llength $pins] == 0} {
    error "no bus capture flops match $capture"
  }
  set_max_delay -ignore_clock_latency $bound -from [get_clocks $from] -to $pins
  set_min_delay -ignore_clock_latency 0.0 -from [get_clocks $from] -to $pins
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
