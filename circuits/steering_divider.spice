* Charge-steering divide-by-2
.subckt steering_divider clk_p clk_n out vdd vss

* Each latch precharges its load nodes (CL) and empties its tail capacitor (CT) while its clock
* is low. While the clock is high the input pair steers charge from the selected load node onto CT
* until the two meet, so that node settles at vdd*CL/(CL+CT) and no static current flows.
* CT is a 5x5 MIM (50 fF) plus junction, CL a 1x1 MIM (2 fF) plus gate and junction load and the
* drawn wiring, about 2 fF a load node. The low level is then near 0.3 V, a swing of about 1.4 V.
* The drawn wiring loads the hold latch's outputs (about 4 fF each) and the clocks (4.4 fF each)
* more than the load nodes, and it is what limits speed. The set devices and sense inverters are
* sized so that the drawn divider still divides 1.6 GHz at ss, -40 C and 1.71 V.

* Both hold latches power up balanced. With standard keepers at ss, -40 C and 1.71 V, vdd is
* about Vtn + |Vtp|, so a balanced latch has almost no gain and its level (0.70 V) sits below the
* pair's threshold (0.83 V), and the divider needs about 8 ns to start. LVT keeper pull-ups lift
* the balanced level to 0.89 V and give the latch gain there, so it starts within 2 ns.

* master latch, evaluates on clk_p high, samples the inverted slave state
XMmp1 ma clk_p vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ refills 1.5 V on 12 fF within a half period at 2.4 GHz, ss
XMmp2 mb clk_p vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
XMm1 ma sqb mcs vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.225 pd=3.58 ps=1.8 $ pair and tail switch: evaluation done within a half period at 2.4 GHz, ss
XMm2 mb sq mcs vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.225 pd=3.58 ps=1.8
XMmt mcs clk_p mt vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.225 as=0.435 pd=1.8 ps=3.58
XMmr mt clk_n vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ empties CT within a half period at 2.4 GHz, ss
XCma ma vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ CL, sets the ratio with CT
XCmb mb vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ CL
XCmt mt vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ CT = 4.6 CL with parasitics

* master hold, set-reset with both sides driven at once
XMmian mia ma vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.183 as=0.183 pd=1.84 ps=1.84 $ sense inverters, threshold near mid-swing, sized with the set devices
XMmiap mia ma vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
XMmibn mib mb vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.183 as=0.183 pd=1.84 ps=1.84
XMmibp mib mb vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
XMmup mq ma vdd vdd sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ set: the low load node pulls its side up directly, 1.8 um for 1.6 GHz drawn at ss, -40 C, 1.71 V
XMmubp mqb mb vdd vdd sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18
XMmdn mq mib vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ reset: the other side pulls down in parallel
XMmdbn mqb mia vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
XMmkn mq mqb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak keepers hold the state through precharge
XMmkp mq mqb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ LVT: balanced level 0.89 V, above the pair's 0.83 V threshold at ss -40 C, 1.71 V
XMmkbn mqb mq vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMmkbp mqb mq vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26

* slave latch, evaluates on clk_n high, samples the master state
XMsp1 sla clk_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
XMsp2 slb clk_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
XMs1 sla mq scs vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.225 pd=3.58 ps=1.8
XMs2 slb mqb scs vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.225 pd=3.58 ps=1.8
XMst scs clk_n st vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.225 as=0.435 pd=1.8 ps=3.58
XMsr st clk_p vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XCsla sla vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ CL
XCslb slb vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ CL
XCst st vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ CT

* slave hold
XMsian sia sla vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.183 as=0.183 pd=1.84 ps=1.84
XMsiap sia sla vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
XMsibn sib slb vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.183 as=0.183 pd=1.84 ps=1.84
XMsibp sib slb vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
XMsup sq sla vdd vdd sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18
XMsubp sqb slb vdd vdd sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18
XMsdn sq sib vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
XMsdbn sqb sia vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
XMskn sq sqb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMskp sq sqb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ LVT as in the master hold
XMskbn sqb sq vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMskbp sqb sq vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26

* output buffer on sq, matching dummy on sqb keeps the latch balanced
XMon1 ob sq vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ small: keeps the latch node light
XMop1 ob sq vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMdn dum sqb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMdp dum sqb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMon2 out ob vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives the divide-by-4/5 clock, about 15 fF
XMop2 out ob vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
.ends steering_divider
