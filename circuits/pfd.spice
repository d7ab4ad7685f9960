* Phase-frequency detector
.subckt pfd ref fb up up_b down down_b vdd vss

* hold the phase state
xffup ref vdd rst_b vss vss vdd vdd qup sky130_fd_sc_hd__dfrtp_1
xffdn fb vdd rst_b vss vss vdd vdd qdn sky130_fd_sc_hd__dfrtp_1

* detect both flops set
xand qup qdn vss vss vdd vdd both_b sky130_fd_sc_hd__nand2_1

* delay the reset
* Long channels set the delay so that it outlasts the pump switches at the slow corner.
xd1p d1 both_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ L=0.25 stages: 300 ps at tt, 400 ps at ss
xd1n d1 both_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd2p d2 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd2n d2 d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd3p d3 d2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd3n d3 d2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd4p rst_b d3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ drives both reset pins
xd4n rst_b d3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* split up into complementary outputs
* The always-on pass gate matches the first inverter so that up and up_b cross together.
xuip upi qup vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.35 as=0.35 pd=2.98 ps=2.98 $ sized with the pass gate for under 10 ps skew
xuin upi qup vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xutp qup vss upt vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xutn qup vdd upt vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xuop up upi vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives a 10 fF pump switch gate
xuon up upi vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xubp up_b upt vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xubn up_b upt vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* split down the same way
xdip dni qdn vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.35 as=0.35 pd=2.98 ps=2.98
xdin dni qdn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xdtp qdn vss dnt vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xdtn qdn vdd dnt vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdop down dni vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdon down dni vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdbp down_b dnt vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdbn down_b dnt vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* add wire loads
cwref ref vss 2f
cwfb fb vss 2f
cwqup qup vss 1f
cwqdn qdn vss 1f
cwboth both_b vss 0.5f
cwd1 d1 vss 0.5f
cwd2 d2 vss 0.5f
cwd3 d3 vss 0.5f
cwrst rst_b vss 1f
cwupi upi vss 0.5f
cwupt upt vss 0.5f
cwdni dni vss 0.5f
cwdnt dnt vss 0.5f
cwup up vss 2f
cwupb up_b vss 2f
cwdown down vss 2f
cwdownb down_b vss 2f
.ends
