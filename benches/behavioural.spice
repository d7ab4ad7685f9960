* Behavioural stand-ins for the loop bench
* Bench-only models with the ports of the transistor cells. The loop bench swaps
* them in by name (NAME_behav) to close the loop before the transistor blocks.

* Logic thresholds and edges
.model behav_adc adc_bridge(in_low=0.9 in_high=0.9)
.model behav_dac dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 t_rise=30p t_fall=30p)

* Bias
.subckt bias_behav enable ibias_pump ibias_vco vmid vdd vss
bpump vdd ibias_pump i = 20u*(v(enable) > 0.9 ? 1 : 0)
bvco vdd ibias_vco i = 20u*(v(enable) > 0.9 ? 1 : 0)
rpump ibias_pump vss 30k
rvco ibias_vco vss 30k
bmid vmid vss v = v(vdd)/2
.ends bias_behav

* Charge pump
* Smooth switch terms keep the current continuous for the integrator.
.subckt charge_pump_behav up up_b down down_b hold preset trim0 trim1 fll_up fll_down ibias vmid vctrl vdd vss
.param icp=130u
bcp vdd vctrl i = icp*(1 - 0.125*((v(trim0) > 0.9 ? 1 : 0) + 2*(v(trim1) > 0.9 ? 1 : 0)))
+ * (v(hold) > 0.9 ? 0 : 1)
+ * (0.5*(1 + tanh(20*(v(up) - 0.9))) - 0.5*(1 + tanh(20*(v(down) - 0.9))))
bfll vdd vctrl i = 4.2u*(v(preset) > 0.9 ? 0 : 1)
+ * (0.5*(1 + tanh(20*(v(fll_up) - 0.9))) - 0.5*(1 + tanh(20*(v(fll_down) - 0.9))))
spreset vctrl vmid preset vss preset_switch
.model preset_switch sw(vt=0.9 vh=0.1 ron=1k roff=1e12)
.ends charge_pump_behav

* Loop filter
.subckt loop_filter_behav vctrl vss
r1 vctrl nr 15k
c1 nr vss 16p
c2 vctrl vss 0.36p
.ends loop_filter_behav

* Ring oscillator
* f = f_mid(code) + kvco*(vctrl - vdd/2); f_mid falls by 2.6 % a code from 1.4 GHz.
.subckt vco_behav vctrl band0 band1 band2 band3 band4 ibias enable preset clk vdd vss
.param kvco=140e6
bcode code vss v = (v(band0) > 0.9 ? 1 : 0) + 2*(v(band1) > 0.9 ? 1 : 0)
+ + 4*(v(band2) > 0.9 ? 1 : 0) + 8*(v(band3) > 0.9 ? 1 : 0) + 16*(v(band4) > 0.9 ? 1 : 0)
bfreq fghz vss v = (1.4e9*pow(0.974, v(code)) + kvco*(v(vctrl) - v(vdd)/2))/1e9
aosc fghz clk_digital ring_osc
.model ring_osc d_osc(cntl_array=[0 10] freq_array=[0 10e9] duty_cycle=0.5 init_phase=0
+ rise_delay=1e-12 fall_delay=1e-12)
aout [clk_digital] [clk] behav_dac
rload ibias vss 30k
.ends vco_behav

* Phase splitter
.subckt phase_splitter_behav in out_p out_n vdd vss
bp out_p vss v = v(in)
bn out_n vss v = v(vdd) - v(in)
.ends phase_splitter_behav

* Divide by 2
.subckt steering_divider_behav clk_p clk_n out vdd vss
ain [clk_p] [clk_digital] behav_adc
adiv clk_digital out_digital divide_by_2
.model divide_by_2 d_fdiv(div_factor=2 high_cycles=1 i_count=0 rise_delay=1e-12 fall_delay=1e-12)
aout [out_digital] [out] behav_dac
.ends steering_divider_behav

* Divide by 4 or 5
.subckt divider45_behav clk five out vdd vss
ain [clk] [clk_digital] behav_adc
adiv4 clk_digital by4 divide_by_4
adiv5 clk_digital by5 divide_by_5
.model divide_by_4 d_fdiv(div_factor=4 high_cycles=2 i_count=0 rise_delay=1e-12 fall_delay=1e-12)
.model divide_by_5 d_fdiv(div_factor=5 high_cycles=2 i_count=0 rise_delay=1e-12 fall_delay=1e-12)
aout [by4 by5] [out4 out5] behav_dac
bout out vss v = v(five) > 0.9 ? v(out5) : v(out4)
.ends divider45_behav

* Phase-frequency detector
* The reset path carries 200 ps so that both pump switches open fully.
.subckt pfd_behav ref fb up up_b down down_b vdd vss
ain [ref fb] [ref_digital fb_digital] behav_adc
aup high ref_digital null reset up_digital up_b_digital pfd_flop
adown high fb_digital null reset down_digital down_b_digital pfd_flop
.model pfd_flop d_dff(clk_delay=50p set_delay=50p reset_delay=50p ic=0 rise_delay=20p fall_delay=20p)
aboth [up_digital down_digital] reset pfd_and
.model pfd_and d_and(rise_delay=200p fall_delay=50p)
ahigh high pfd_high
.model pfd_high d_pullup(load=1e-15)
aout [up_digital up_b_digital down_digital down_b_digital] [up up_b down down_b] behav_dac
.ends pfd_behav

* Clock mux
.subckt clock_mux_behav clk_pll clk_ref select ref_lost enable reset_b out vdd vss
bout out vss v = v(select) > 0.9 ? v(clk_ref) : v(clk_pll)
.ends clock_mux_behav

* Output driver
.subckt output_driver_behav in out vdd vss
bout drive vss v = v(vdd)*0.5*(1 + tanh(20*(v(in) - 0.9)))
rout drive out 200
.ends output_driver_behav
