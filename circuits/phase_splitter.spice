* Clock phase splitter
.subckt phase_splitter in out_p out_n vdd vss

* true path, two inverters
XMn1 a in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ min size: only drives the second stage
XMp1 a in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 2x n for mid-swing threshold
XMn2 out_p a vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ drives 12 fF of latch clock gates and wire, edges near 60 ps at ss
XMp2 out_p a vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ 1.9x n centres the crossing over corners

* complement path, pass gate then inverter
XMn3 b vdd in vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ always-on pass gate stands in for the first inverter's delay
XMp3 b vss in vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMn4 out_n b vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ same as the true output stage
XMp4 out_n b vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38

* cross-coupled keepers pull the crossing to mid-swing
XMn5 out_n out_p vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ half the drivers: holds the outputs complementary
XMp5 out_n out_p vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn6 out_p out_n vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
XMp6 out_p out_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire estimates
cwin in vss 1f
cwa a vss 0.5f
cwb b vss 0.5f
cwoutp out_p vss 2f
cwoutn out_n vss 2f
.ends phase_splitter
