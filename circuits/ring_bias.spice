* Bias of the current-starved ring: floor current and its filters, V-to-I and vctrl mirrors
* It drives the ring's header gates (pff, pb) and footer gates (nff, nb) and its disable
* pull-downs (en_b). The ring's own stages, bank and tap are the cell ring; vco joins them.
.subckt ring_bias vctrl ibias enable preset pff nff pb nb en_b vdd vss

* enable and preset inverters
Xpen en_b enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xnen en_b enable vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xpps preset_b preset vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xnps preset_b preset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* floor current, 2.9x ibias, so the ring runs at any vctrl
* It carries about 80 % of the ring's current at lock, which its filters allow.
* L=2 in both so that the ratio holds over the corners
Xnib ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xnfl pf ibias fl vss sky130_fd_pr__nfet_01v8 w=11.6 l=2 ad=3.36 as=3.36 pd=23.8 ps=23.8
* wide, so that it adds no degeneration
Xnfle fl enable vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* floor diodes and their filters
* Every device from the bias to these diodes is filtered, so above the pole only the
* headers' and footers' own noise reaches the ring. Each filter is 530 kohm and 1.5 pF
* (about 200 kHz, 0.8 us), a twentieth of the loop's crossover, so the filtered node
* relaxes within a few microseconds of preset's release. A 10 Mohm filter took 50 us,
* and the leakage of an off clamp on it moved the node by up to 0.2 V when hot. The
* filtered nodes carry only the resistor, the MIM pair, the header or footer gates and
* the fast-settle gate. The MIM pair is stacked (capm and cap2m on one footprint) with
* the outer plates on the diode's source rail.
Xpfd pf pf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xrpf pf pff vss sky130_fd_pr__res_xhigh_po w=0.35 l=93
Xcpf1 pff vdd sky130_fd_pr__cap_mim_m3_1 w=19.2 l=19.2
Xcpf2 vdd pff sky130_fd_pr__cap_mim_m3_2 w=19.2 l=19.2
* floor into the footer diode, 1:1, from the unfiltered side so that nf starts with pf
Xpfn nf pf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xnfd nf nf vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xrnf nf nff vss sky130_fd_pr__res_xhigh_po w=0.35 l=93
Xcnf1 nff vss sky130_fd_pr__cap_mim_m3_1 w=19.2 l=19.2
Xcnf2 vss nff sky130_fd_pr__cap_mim_m3_2 w=19.2 l=19.2

* fast settle while preset is high, a transmission gate across each filter resistor
* Complementary halves cancel most of the charge that the release leaves on the 1.5 pF.
Xnpf pf preset pff vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xppf pf preset_b pff vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xnnf nf preset nff vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xpnf nf preset_b nff vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* V-to-I, about 3 to 75 uA over the window at tt, sized for 12 % of tuning at ss
* It runs at 3x the current that the headers need, through 1:3 mirrors, because its
* noise and that of the mirrors falls with the current and these are not filtered.
* The LVT device is wide so that it conducts from vctrl = 0.45 V at the cold corner.
* The resistor is high_po because the voltage coefficient of xhigh_po gives a false
* operating point at kilovolts after an alter of vctrl.
* The enable switch is wide so that xnvi keeps its drain headroom at the top of the
* slow window.
Xnve pb enable vd vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
Xnvi vd vctrl vs vss sky130_fd_pr__nfet_01v8_lvt w=35 l=1 ad=10.2 as=10.2 pd=70.6 ps=70.6
Xrvi vs vss vss sky130_fd_pr__res_high_po w=1.23 l=32

* vctrl mirrors, 1:3 into the headers and the footers
Xpbd pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.5 l=0.5 ad=1.31 as=1.31 pd=9.58 ps=9.58
Xpbn nb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.5 l=0.5 ad=1.31 as=1.31 pd=9.58 ps=9.58
Xnbd nb nb vss vss sky130_fd_pr__nfet_01v8_lvt w=3.75 l=0.5 ad=1.09 as=1.09 pd=8.08 ps=8.08

* disable clamps: headers and footers off
* The floor's clamps sit on the diodes, whose low impedance swallows their leakage when
* hot. The filtered nodes follow through the resistors within a few microseconds.
Xpboff pb enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xnboff nb en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xpfoff pf enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xnfoff nf en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* wire loads
* The vco's estimates for the nets inside the bias, as they stood before the ring was
* split from it; the nets it shares with the ring carry theirs in the ring.
cwenable enable vss 3f
cwpreset preset vss 2f
cwpresetb preset_b vss 2f
cwibias ibias vss 2f
cwfl fl vss 0.5f
cwpf pf vss 1f
cwnf nf vss 1f
cwvctrl vctrl vss 2f
cwvd vd vss 0.5f
cwvs vs vss 1f
.ends ring_bias
