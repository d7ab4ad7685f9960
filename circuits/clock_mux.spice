* Glitch-free clock multiplexer
.subckt clock_mux clk_pll clk_ref select ref_lost enable reset_b out vdd vss

* invert the controls
xireset_np reset_n reset_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xireset_nn reset_n reset_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xienable_np enable_n enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xienable_nn enable_n enable vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xiselect_np select_n select vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xiselect_nn select_n select vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* combine the synchroniser clears
* A stopped clock cannot clock out its own side, so ref_lost and a low enable clear it at once.
xnclrpllpb nclrpll_s reset_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.244 pd=0.84 ps=2.26
xnclrpllpa clear_pll_b enable_n nclrpll_s vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.126 pd=2.26 ps=0.84
xnclrpllna clear_pll_b enable_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnclrpllnb clear_pll_b reset_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnclrrefpb nclrref_s reset_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.244 pd=0.84 ps=2.26
xnclrrefpa clear_ref_b ref_lost nclrref_s vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.126 pd=2.26 ps=0.84
xnclrrefna clear_ref_b ref_lost vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnclrrefnb clear_ref_b reset_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* request a side once the other has released
xnreqpllpb nreqpll_s en_ref vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.244 pd=0.84 ps=2.26
xnreqpllpa request_pll select nreqpll_s vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.126 pd=2.26 ps=0.84
xnreqpllna request_pll select vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnreqpllnb request_pll en_ref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnreqrefpb nreqref_s en_pll vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.244 pd=0.84 ps=2.26
xnreqrefpa request_ref select_n nreqref_s vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.126 pd=2.26 ps=0.84
xnreqrefna request_ref select_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnreqrefnb request_ref en_pll vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* synchronise the pll request
xsyncpll1 clk_pll request_pll clear_pll_b vss vss vdd vdd sync_pll1 sky130_fd_sc_hd__dfrtp_1
xsyncpll2 clk_pll sync_pll1 clear_pll_b vss vss vdd vdd sync_pll sky130_fd_sc_hd__dfrtp_1

* latch the pll enable while clk_pll is low
* The enable moves only while its clock is low, which keeps every gated pulse whole.
xickpllp clk_pll_b clk_pll vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xickplln clk_pll_b clk_pll vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtinplln sync_pll clk_pll_b latch_pll vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ stronger than the feedback gate
xtinpllp sync_pll clk_pll latch_pll vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xilapllp latch_pll_b latch_pll vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xilaplln latch_pll_b latch_pll vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnenpllpb nenpll_s enable_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.252 as=0.487 pd=1.68 ps=3.94 $ fast enable edge, the path closes at 1.05 GHz at ss
xnenpllpa en_pll latch_pll_b nenpll_s vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.252 pd=3.94 ps=1.68
xnenpllna en_pll latch_pll_b vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
xnenpllnb en_pll enable_n vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
xtfbplln en_pll clk_pll latch_pll vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtfbpllp en_pll clk_pll_b latch_pll vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* synchronise the ref request
xsyncref1 clk_ref request_ref clear_ref_b vss vss vdd vdd sync_ref1 sky130_fd_sc_hd__dfrtp_1
xsyncref2 clk_ref sync_ref1 clear_ref_b vss vss vdd vdd sync_ref sky130_fd_sc_hd__dfrtp_1

* latch the ref enable while clk_ref is low
xickrefp clk_ref_b clk_ref vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xickrefn clk_ref_b clk_ref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtinrefn sync_ref clk_ref_b latch_ref vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ stronger than the feedback gate
xtinrefp sync_ref clk_ref latch_ref vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xilarefp latch_ref_b latch_ref vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xilarefn latch_ref_b latch_ref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnenrefpb nenref_s ref_lost vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.252 as=0.487 pd=1.68 ps=3.94 $ fast enable edge, the path closes at 1.05 GHz at ss
xnenrefpa en_ref latch_ref_b nenref_s vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.252 pd=3.94 ps=1.68
xnenrefna en_ref latch_ref_b vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
xnenrefnb en_ref ref_lost vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
xtfbrefn en_ref clk_ref latch_ref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtfbrefp en_ref clk_ref_b latch_ref vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* gate each clock
* Place the clock on top of the stack and the static enable below it for the faster edge.
xngpllpa gated_pll clk_pll vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ wide on the ring path, for matching
xngpllpb gated_pll en_pll vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
xngpllna gated_pll clk_pll ngpll_s vss sky130_fd_pr__nfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.33 pd=4.98 ps=2.2
xngpllnb ngpll_s en_pll vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=0.15 ad=0.33 as=0.638 pd=2.2 ps=4.98
xngrefpa gated_ref clk_ref vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xngrefpb gated_ref en_ref vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xngrefna gated_ref clk_ref ngref_s vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.165 pd=2.78 ps=1.1
xngrefnb ngref_s en_ref vss vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 ad=0.165 as=0.319 pd=1.1 ps=2.78

* merge the gated clocks
xnoutpa out gated_pll vdd vdd sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ drives the driver's 7 fF input
xnoutpb out gated_ref vdd vdd sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
xnoutna out gated_pll nout_s vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.42 pd=6.18 ps=2.8
xnoutnb nout_s gated_ref vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.42 as=0.812 pd=2.8 ps=6.18

* add wire loads
cwclkpll clk_pll vss 3f
cwclkref clk_ref vss 3f
cwselect select vss 1f
cwreflost ref_lost vss 1f
cwenable enable vss 1f
cwresetb reset_b vss 1f
cwout out vss 2f
cwresetn reset_n vss 1f
cwenablen enable_n vss 1f
cwselectn select_n vss 1f
cwnclrplls nclrpll_s vss 0.5f
cwclearpllb clear_pll_b vss 1f
cwnclrrefs nclrref_s vss 0.5f
cwclearrefb clear_ref_b vss 1f
cwnreqplls nreqpll_s vss 0.5f
cwrequestpll request_pll vss 1f
cwnreqrefs nreqref_s vss 0.5f
cwrequestref request_ref vss 1f
cwsyncpll1 sync_pll1 vss 1f
cwsyncpll sync_pll vss 1f
cwclkpllb clk_pll_b vss 1f
cwnenplls nenpll_s vss 0.5f
cwlatchpll latch_pll vss 0.5f
cwlatchpllb latch_pll_b vss 0.5f
cwenpll en_pll vss 1.5f
cwsyncref1 sync_ref1 vss 1f
cwsyncref sync_ref vss 1f
cwclkrefb clk_ref_b vss 1f
cwnenrefs nenref_s vss 0.5f
cwlatchref latch_ref vss 0.5f
cwlatchrefb latch_ref_b vss 0.5f
cwenref en_ref vss 1.5f
cwngplls ngpll_s vss 0.5f
cwgatedpll gated_pll vss 1f
cwngrefs ngref_s vss 0.5f
cwgatedref gated_ref vss 1f
cwnouts nout_s vss 0.5f
.ends
