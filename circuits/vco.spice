* Current-starved ring oscillator
.subckt vco vctrl band0 band1 band2 band3 band4 ibias enable preset clk vdd vss

* enable inverter
Xpen en_b enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xnen en_b enable vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ibias termination, 20 uA, L=1 to match the floor copy
Xnib ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* floor current, 2.35x ibias, so the ring runs at any vctrl
Xnfl pb ibias fl vss sky130_fd_pr__nfet_01v8 w=4.7 l=1 ad=0.705 as=0.705 pd=4.99 ps=4.99
Xnfle fl enable vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.15 as=0.15 pd=1.29 ps=1.29

* V-to-I, about 1 to 20 uA over the window at tt, sized for 12 % of tuning at ss
* The LVT device is wide so that it conducts from vctrl = 0.45 V at the cold corner.
* The resistor is high_po because the voltage coefficient of xhigh_po gives a false
* operating point at kilovolts after an alter of vctrl.
Xnve pb enable vd vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.15 as=0.15 pd=1.29 ps=1.29
Xnvi vd vctrl vs vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
Xrvi vs vss vss sky130_fd_pr__res_high_po w=0.35 l=32

* bias mirrors, 1:9 into the headers and the footers
Xpbd pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xpbn nb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xnbd nb nb vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58

* disable clamps: headers and footers off
Xpboff pb enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xnboff nb en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* stage 1
* header, L=0.5 for flicker noise, 9x the pb diode
Xph1 sp1 pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=0.5 ad=10.4 as=10.4 pd=72.6 ps=72.6
* inverter, LVT pfet at its minimum L for speed, 2x the nfet
Xpi1 o1 o3 sp1 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.6 ps=16.6
* inverter, LVT nfet at 2x minimum L
Xni1 o1 o3 sn1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
* footer, 2x minimum L, 9x the nb diode
Xnf1 sn1 nb vss vss sky130_fd_pr__nfet_01v8_lvt w=18 l=0.3 ad=5.22 as=5.22 pd=36.6 ps=36.6
* disable pull-down, on every stage so the loads match
Xnz1 o1 en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* band bank, unit MIM 1 x 1 um (2 fF), switch width scales with the bit
* Bits 2 to 4 are 5 to 12 % larger than binary. An off switch clamps its floating plate
* near vss, so without the margin the upper bits add less than their weight and code 16
* runs faster than code 15 at ss.
Xc1b0 o1 cb10 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
Xns1b0 cb10 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xc1b1 o1 cb11 sky130_fd_pr__cap_mim_m3_1 w=1 l=2
Xns1b1 cb11 band1 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
Xc1b2 o1 cb12 sky130_fd_pr__cap_mim_m3_1 w=2 l=2.1
Xns1b2 cb12 band2 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
Xc1b3 o1 cb13 sky130_fd_pr__cap_mim_m3_1 w=2 l=4.25
Xns1b3 cb13 band3 vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.95 as=1.95 pd=14 ps=14
Xc1b4 o1 cb14 sky130_fd_pr__cap_mim_m3_1 w=4 l=4.475
Xns1b4 cb14 band4 vss vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 ad=3.9 as=3.9 pd=27.5 ps=27.5

* stage 2
Xph2 sp2 pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=0.5 ad=10.4 as=10.4 pd=72.6 ps=72.6
Xpi2 o2 o1 sp2 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.6 ps=16.6
Xni2 o2 o1 sn2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xnf2 sn2 nb vss vss sky130_fd_pr__nfet_01v8_lvt w=18 l=0.3 ad=5.22 as=5.22 pd=36.6 ps=36.6
Xnz2 o2 en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xc2b0 o2 cb20 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
Xns2b0 cb20 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xc2b1 o2 cb21 sky130_fd_pr__cap_mim_m3_1 w=1 l=2
Xns2b1 cb21 band1 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
Xc2b2 o2 cb22 sky130_fd_pr__cap_mim_m3_1 w=2 l=2.1
Xns2b2 cb22 band2 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
Xc2b3 o2 cb23 sky130_fd_pr__cap_mim_m3_1 w=2 l=4.25
Xns2b3 cb23 band3 vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.95 as=1.95 pd=14 ps=14
Xc2b4 o2 cb24 sky130_fd_pr__cap_mim_m3_1 w=4 l=4.475
Xns2b4 cb24 band4 vss vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 ad=3.9 as=3.9 pd=27.5 ps=27.5

* stage 3
Xph3 sp3 pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=0.5 ad=10.4 as=10.4 pd=72.6 ps=72.6
Xpi3 o3 o2 sp3 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.6 ps=16.6
Xni3 o3 o2 sn3 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xnf3 sn3 nb vss vss sky130_fd_pr__nfet_01v8_lvt w=18 l=0.3 ad=5.22 as=5.22 pd=36.6 ps=36.6
Xnz3 o3 en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xc3b0 o3 cb30 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
Xns3b0 cb30 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xc3b1 o3 cb31 sky130_fd_pr__cap_mim_m3_1 w=1 l=2
Xns3b1 cb31 band1 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
Xc3b2 o3 cb32 sky130_fd_pr__cap_mim_m3_1 w=2 l=2.1
Xns3b2 cb32 band2 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
Xc3b3 o3 cb33 sky130_fd_pr__cap_mim_m3_1 w=2 l=4.25
Xns3b3 cb33 band3 vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.95 as=1.95 pd=14 ps=14
Xc3b4 o3 cb34 sky130_fd_pr__cap_mim_m3_1 w=4 l=4.475
Xns3b4 cb34 band4 vss vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 ad=3.9 as=3.9 pd=27.5 ps=27.5

* tap buffer on o3, clk low while disabled
* The first nfet is 0.6 um wide to centre the clk duty cycle on 50 %.
Xpb1t ta o3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xnb1t ta o3 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
* 2x the first stage, drives the phase splitter and the clock mux
Xpb2t clk ta vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xnb2t clk ta vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* dummy buffers, the same load on o1 and o2
Xpb1d1 d1a o1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xnb1d1 d1a o1 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xpb2d1 d1b d1a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xnb2d1 d1b d1a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpb1d2 d2a o2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xnb1d2 d2a o2 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xpb2d2 d2b d2a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xnb2d2 d2b d2a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire loads
cwenable enable vss 1f
cwpreset preset vss 1f
cwenb en_b vss 2f
cwibias ibias vss 2f
cwfl fl vss 0.5f
cwvctrl vctrl vss 2f
cwvd vd vss 0.5f
cwvs vs vss 1f
cwpb pb vss 4f
cwnb nb vss 3f
cwsp1 sp1 vss 1f
cwsn1 sn1 vss 1f
cwsp2 sp2 vss 1f
cwsn2 sn2 vss 1f
cwsp3 sp3 vss 1f
cwsn3 sn3 vss 1f
cwo1 o1 vss 2f
cwcb10 cb10 vss 0.5f
cwcb11 cb11 vss 0.5f
cwcb12 cb12 vss 0.5f
cwcb13 cb13 vss 0.5f
cwcb14 cb14 vss 0.5f
cwo2 o2 vss 2f
cwcb20 cb20 vss 0.5f
cwcb21 cb21 vss 0.5f
cwcb22 cb22 vss 0.5f
cwcb23 cb23 vss 0.5f
cwcb24 cb24 vss 0.5f
cwo3 o3 vss 2f
cwcb30 cb30 vss 0.5f
cwcb31 cb31 vss 0.5f
cwcb32 cb32 vss 0.5f
cwcb33 cb33 vss 0.5f
cwcb34 cb34 vss 0.5f
cwband0 band0 vss 2f
cwband1 band1 vss 2f
cwband2 band2 vss 2f
cwband3 band3 vss 2f
cwband4 band4 vss 2f
cwta ta vss 0.5f
cwd1a d1a vss 0.5f
cwd2a d2a vss 0.5f
cwd1b d1b vss 0.5f
cwd2b d2b vss 0.5f
cwclk clk vss 3f
.ends vco
