* Clock output driver
.subckt output_driver in out vdd vss

* buffer the mux output
xp1 n1 in vdd vdd sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 ad=0.32 as=0.32 pd=2.78 ps=2.78 $ 3 fF input, light load on the mux
xn1 n1 in vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* taper up
xp2 n2 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.93 as=0.93 pd=6.98 ps=6.98 $ taper about 3
xn2 n2 n1 vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.41 as=0.41 pd=3.38 ps=3.38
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
