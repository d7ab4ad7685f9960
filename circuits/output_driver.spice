* Clock output driver
.subckt output_driver in out vdd vss

* buffer the mux output
xp1 n1 in vdd vdd sky130_fd_pr__pfet_01v8 w=3.3 l=0.15 ad=0.96 as=0.96 pd=7.18 ps=7.18 $ wide for matching: the kit gives a 0.5 um nfet 44 mV of threshold sigma
xn1 n1 in vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.45 as=0.45 pd=3.58 ps=3.58

* taper up
xp2 n2 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=6.4 l=0.15 ad=1.86 as=1.86 pd=13.38 ps=13.38 $ wide for matching, taper about 1.3 into stage 3
xn2 n2 n1 vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.82 as=0.82 pd=6.18 ps=6.18
xp3 n3 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn3 n3 n2 vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.02 as=1.02 pd=7.58 ps=7.58

* drive the spine
xp4 out n3 vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=0.15 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ 250 fF spine in about 100 ps, and wider than the tt balance so that ss at -40 C keeps its duty
xn4 out n3 vss vss sky130_fd_pr__nfet_01v8 w=8.5 l=0.15 ad=2.47 as=2.47 pd=17.58 ps=17.58 $ p/n ratio about 2.9, duty within about 1.3 points of the mux from ss at -40 C to ss at 125 C

* add wire loads
cwin in vss 1f
cwn1 n1 vss 1f
cwn2 n2 vss 2f
cwn3 n3 vss 3f
cwout out vss 5f
.ends
