* Charge-steering divide-by-2
.subckt steering_divider clk_p clk_n out vdd vss

* Each latch precharges its load nodes (CL) and empties its tail capacitor (CT) while its clock
* is low. While the clock is high the input pair steers charge from the selected load node onto CT
* until the two meet, so that node settles at vdd*CL/(CL+CT) and no static current flows.
* CT/CL = 4.6: CT is a 5x5 MIM (50 fF) plus 3.5 fF of junction, CL a 1x1 MIM (2 fF) plus about
* 9.5 fF of gate, junction and wire load. The low level is then near vdd/5.6 (0.28 to 0.37 V over
* corners), a swing of about 1.5 V. Extra layout load on CL raises the low level and slows the
* evaluation: 6 fF more still divides 1.6 GHz at the slow corner, but not 2.0 GHz. At ss, -40 C
* and 1.71 V the budget is smaller. There 4 fF more still divides 1.6 GHz, and 6 fF only 1.4 GHz.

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
XMmian mia ma vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ sense inverters, threshold near mid-swing
XMmiap mia ma vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMmibn mib mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMmibp mib mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMmup mq ma vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ set: the low load node pulls its side up directly, 1.5 um for 2.4 GHz at ss
XMmubp mqb mb vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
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
XMsian sia sla vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMsiap sia sla vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMsibn sib slb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMsibp sib slb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMsup sq sla vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMsubp sqb slb vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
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

* wire estimates
cwclkp clk_p vss 2f
cwclkn clk_n vss 2f
cwma ma vss 1f
cwmb mb vss 1f
cwmcs mcs vss 0.5f
cwmt mt vss 0.5f
cwmq mq vss 1f
cwmqb mqb vss 1f
cwmia mia vss 0.5f
cwmib mib vss 0.5f
cwsla sla vss 1f
cwslb slb vss 1f
cwscs scs vss 0.5f
cwst st vss 0.5f
cwsq sq vss 1f
cwsqb sqb vss 1f
cwsia sia vss 0.5f
cwsib sib vss 0.5f
cwdum dum vss 0.5f
cwob ob vss 0.5f
cwout out vss 2f
.ends steering_divider
