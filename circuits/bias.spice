* Constant-gm bias
.subckt bias enable ibias_pump ibias_vco vmid vdd vss

* enable inverter
Xpinv en_b enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xninv en_b enable vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* beta multiplier core, 10 uA a branch
* L=2 for flicker, the longest that still settles within 150 ns of enable at every corner
Xn1 vgn vgn vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* K = 4 as four units of n1
Xn2a vp vgn rs vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xn2b vp vgn rs vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xn2c vp vgn rs vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xn2d vp vgn rs vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* L=2 for ro, vsg near 1.2 V
Xp3 vgn vp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xp4 vp vp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
* sets 10 uA at tt
Xrs rs vss vss sky130_fd_pr__res_high_po w=1 l=18.2

* outputs, 2x the core branch
* L=2 holds 0.7 % from 0.4 to 1.0 V
Xpo1 ibias_pump vp vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
Xpo2 ibias_vco vp vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58

* clamps while disabled
Xpoff vp enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xnoff vgn en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* start-up
* A copy of the core current into a resistor sets sn. While the copy is under about
* 2 uA, at most two thirds of its working value at any corner, kick is high and pulls
* vp down and vgn up. At the working point sn sits within 0.1 V of vdd, so kick rests
* at vss and both kick devices are fully off.
* half the p4 current
Xpsense sn vp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* about 400 kohm, thin so that sn has little capacitance
Xrsense sn vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=66
* kick = NOR(sn, en_b), so a disabled bias never kicks
Xpk1 kn en_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xpk2 kick sn kn vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xnk1 kick sn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xnk2 kick en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* L=2 slews vp in about 30 ns without pulling it far below the working point
Xnkp vp kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
* follower, lifts vgn to about 0.65 V so that n2 conducts at once
Xnkg vdd kick vgn vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* mid-rail divider, about 5 uA
* drop under 5 mV
Xpvm vtop en_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xrvm1 vtop vmid vss sky130_fd_pr__res_xhigh_po w=0.35 l=30
Xrvm2 vmid vbot vss sky130_fd_pr__res_xhigh_po w=0.35 l=30
* drop under 5 mV
Xnvm vbot enable vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire loads
cwen enable vss 1f
cwenb en_b vss 1f
cwgn vgn vss 3f
cwp vp vss 3f
cwrs rs vss 1f
cwsn sn vss 1f
cwkn kn vss 0.5f
cwkick kick vss 1f
cwpump ibias_pump vss 2f
cwvco ibias_vco vss 2f
cwtop vtop vss 1f
cwbot vbot vss 1f
cwmid vmid vss 2f
.ends bias
