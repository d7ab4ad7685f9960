* Current-starved ring for the noise bench tests
.subckt ring vctrl ibias enable clk vdd vss
xdiode ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1
xfloor pb ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1
xvi pb vctrl vs vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1
xrvi vs vss vss sky130_fd_pr__res_high_po w=0.35 l=32
xpd pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5
xpn nb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5
xnd nb nb vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.3
xh1 sp1 pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=0.5
xp1 a a3 sp1 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35
xn1 a a3 sn1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.3
xf1 sn1 nb vss vss sky130_fd_pr__nfet_01v8_lvt w=18 l=0.3
xh2 sp2 pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=0.5
xp2 a2 a sp2 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35
xn2 a2 a sn2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.3
xf2 sn2 nb vss vss sky130_fd_pr__nfet_01v8_lvt w=18 l=0.3
xh3 sp3 pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=0.5
xp3 a3 a2 sp3 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35
xn3 a3 a2 sn3 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.3
+ ad=1.16 as=1.16
xf3 sn3 nb vss vss sky130_fd_pr__nfet_01v8_lvt w=18 l=0.3
* tap buffer
xtp clk a3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 $ drives clk
xtn clk a3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
xc1 a cb1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xs1 cb1 enable vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
cwa a vss 2f
.ends ring

.subckt filter vctrl vss
xr1 vctrl n1 vss sky130_fd_pr__res_high_po w=1 l=14.2
xr2 n1 nr vss sky130_fd_pr__res_high_po w=1 l=14.2
xc1 nr vss sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xc2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=10.95 l=10.95
.ends filter

.subckt pair in out vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
xp2 in out vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xn2 in out vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
.ends pair
