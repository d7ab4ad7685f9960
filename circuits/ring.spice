* Ring of the current-starved oscillator: three stages with their split headers and
* footers, the five-bit MIM band bank with its switches, the disable pull-downs, the tap
* buffer on o3 and the dummy buffers on o1 and o2. Its bias comes from ring_bias.
.subckt ring pff nff pb nb en_b band0 band1 band2 band3 band4 clk vdd vss

* stage 1
* headers, split into a floor part (9x its diode, filtered) and a vctrl part (3x)
Xphf1 sp1 pff vdd vdd sky130_fd_pr__pfet_01v8_lvt w=27 l=0.5 ad=7.83 as=7.83 pd=54.6 ps=54.6
Xphv1 sp1 pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=13.5 l=0.5 ad=3.92 as=3.92 pd=27.6 ps=27.6
* inverter, LVT pfet at its minimum L for speed, 2x the nfet
Xpi1 o1 o3 sp1 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.6 ps=16.6
* inverter, LVT nfet at 2x minimum L
Xni1 o1 o3 sn1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
* footers, 2x minimum L, split like the headers
Xnff1 sn1 nff vss vss sky130_fd_pr__nfet_01v8_lvt w=13.5 l=0.3 ad=3.92 as=3.92 pd=27.6 ps=27.6
Xnfv1 sn1 nb vss vss sky130_fd_pr__nfet_01v8_lvt w=11.25 l=0.5 ad=3.26 as=3.26 pd=23.1 ps=23.1
* disable pull-down, on every stage so the loads match
Xnz1 o1 en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* band bank, unit MIM 1 x 1.23 um (3.2 fF), which holds the slowest code at the fast
* corner under 0.75 GHz at the low end of the window
* Bits 1 to 4 are drawn 4 to 10 % larger than binary. The kit's MIM model adds a fixed
* length to each drawn side (0.06 um at low C, 0.25 um at high C), and an off switch
* leaves its junction in series with the floating plate, so a small bit loses more of its
* weight than a large one as the MIM capacitance falls. The upper bits then add about 5 %
* less than their weight at ss and up to a third more at ss devices with low R and C.
* Bits 1 and 4 are sized to hold the carries' overlap at both. Smaller upper bits let
* code 16 run faster than code 15 at ss, and larger ones shrink the overlap at code 15
* with low C.
* Switch width scales with the bit up to bit 1. Bits 2 to 4 get half of that, because
* an off switch's junction loads the ring at the fastest code, and their on-resistance
* still gives a time constant under 20 ps.
Xc1b0 o1 cb10 sky130_fd_pr__cap_mim_m3_1 w=1 l=1.23
Xns1b0 cb10 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xc1b1 o1 cb11 sky130_fd_pr__cap_mim_m3_1 w=1 l=2.7
Xns1b1 cb11 band1 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
Xc1b2 o1 cb12 sky130_fd_pr__cap_mim_m3_1 w=2 l=2.55
Xns1b2 cb12 band2 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
Xc1b3 o1 cb13 sky130_fd_pr__cap_mim_m3_1 w=2 l=5.13
Xns1b3 cb13 band3 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
Xc1b4 o1 cb14 sky130_fd_pr__cap_mim_m3_1 w=4 l=5.3
Xns1b4 cb14 band4 vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.95 as=1.95 pd=14 ps=14

* stage 2
Xphf2 sp2 pff vdd vdd sky130_fd_pr__pfet_01v8_lvt w=27 l=0.5 ad=7.83 as=7.83 pd=54.6 ps=54.6
Xphv2 sp2 pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=13.5 l=0.5 ad=3.92 as=3.92 pd=27.6 ps=27.6
Xpi2 o2 o1 sp2 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.6 ps=16.6
Xni2 o2 o1 sn2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xnff2 sn2 nff vss vss sky130_fd_pr__nfet_01v8_lvt w=13.5 l=0.3 ad=3.92 as=3.92 pd=27.6 ps=27.6
Xnfv2 sn2 nb vss vss sky130_fd_pr__nfet_01v8_lvt w=11.25 l=0.5 ad=3.26 as=3.26 pd=23.1 ps=23.1
Xnz2 o2 en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xc2b0 o2 cb20 sky130_fd_pr__cap_mim_m3_1 w=1 l=1.23
Xns2b0 cb20 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xc2b1 o2 cb21 sky130_fd_pr__cap_mim_m3_1 w=1 l=2.7
Xns2b1 cb21 band1 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
Xc2b2 o2 cb22 sky130_fd_pr__cap_mim_m3_1 w=2 l=2.55
Xns2b2 cb22 band2 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
Xc2b3 o2 cb23 sky130_fd_pr__cap_mim_m3_1 w=2 l=5.13
Xns2b3 cb23 band3 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
Xc2b4 o2 cb24 sky130_fd_pr__cap_mim_m3_1 w=4 l=5.3
Xns2b4 cb24 band4 vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.95 as=1.95 pd=14 ps=14

* stage 3
Xphf3 sp3 pff vdd vdd sky130_fd_pr__pfet_01v8_lvt w=27 l=0.5 ad=7.83 as=7.83 pd=54.6 ps=54.6
Xphv3 sp3 pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=13.5 l=0.5 ad=3.92 as=3.92 pd=27.6 ps=27.6
Xpi3 o3 o2 sp3 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.6 ps=16.6
Xni3 o3 o2 sn3 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xnff3 sn3 nff vss vss sky130_fd_pr__nfet_01v8_lvt w=13.5 l=0.3 ad=3.92 as=3.92 pd=27.6 ps=27.6
Xnfv3 sn3 nb vss vss sky130_fd_pr__nfet_01v8_lvt w=11.25 l=0.5 ad=3.26 as=3.26 pd=23.1 ps=23.1
Xnz3 o3 en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xc3b0 o3 cb30 sky130_fd_pr__cap_mim_m3_1 w=1 l=1.23
Xns3b0 cb30 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xc3b1 o3 cb31 sky130_fd_pr__cap_mim_m3_1 w=1 l=2.7
Xns3b1 cb31 band1 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
Xc3b2 o3 cb32 sky130_fd_pr__cap_mim_m3_1 w=2 l=2.55
Xns3b2 cb32 band2 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
Xc3b3 o3 cb33 sky130_fd_pr__cap_mim_m3_1 w=2 l=5.13
Xns3b3 cb33 band3 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
Xc3b4 o3 cb34 sky130_fd_pr__cap_mim_m3_1 w=4 l=5.3
Xns3b4 cb34 band4 vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.95 as=1.95 pd=14 ps=14

* tap buffer on o3, clk low while disabled
* Both nfets are LVT. The kit scales a narrow nfet_01v8's threshold mismatch far past
* 1/sqrt(WL), and the first stage trips on the slow ring edge, so the standard 0.6 um nfet
* set most of the duty's spread. The LVT device halves its sigma at the same ring load.
Xpb1t ta o3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xnb1t ta o3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
* drives the phase splitter and the clock mux; the pfet is narrower than 2x the nfet,
* which re-centres the duty that the LVT first stage raised
Xpb2t clk ta vdd vdd sky130_fd_pr__pfet_01v8 w=2.3 l=0.15 ad=0.667 as=0.667 pd=5.18 ps=5.18
Xnb2t clk ta vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* dummy buffers, the same load on o1 and o2
Xpb1d1 d1a o1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xnb1d1 d1a o1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xpb2d1 d1b d1a vdd vdd sky130_fd_pr__pfet_01v8 w=2.3 l=0.15 ad=0.667 as=0.667 pd=5.18 ps=5.18
Xnb2d1 d1b d1a vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xpb1d2 d2a o2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xnb1d2 d2a o2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xpb2d2 d2b d2a vdd vdd sky130_fd_pr__pfet_01v8 w=2.3 l=0.15 ad=0.667 as=0.667 pd=5.18 ps=5.18
Xnb2d2 d2b d2a vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* floor plan
* layout/ring.py places three stage columns in a row at a 10 um pitch, in the order
* 1, 3, 2, each with its headers, inverter, buffer and footers over its bank. The bits
* are stacked under the stage over bare field, each switch beside its own bit, and
* each ring node runs on a track of its own across all three columns. The benches take
* the wiring from the drawn ring's extraction, so this cell has no wire estimates.
.ends ring
