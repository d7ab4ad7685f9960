* Loop filter
.subckt loop_filter vctrl vss

* series resistor, three segments
* 5 kohm each with heads, 15.0 kohm at tt
Xr1 vctrl nr1 vss sky130_fd_pr__res_high_po w=1 l=14.2
Xr2 nr1 nr2 vss sky130_fd_pr__res_high_po w=1 l=14.2
Xr3 nr2 nr vss sky130_fd_pr__res_high_po w=1 l=14.2

* integrating capacitor, ten units of 2 pF
* 20 pF rather than 16 puts the zero near 530 kHz, so a band that locks near the top of
* the pump's window at ff, where the ring's gain falls to a quarter, still keeps 55 deg.
Xc1a nr vss sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
Xc1b nr vss sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
Xc1c nr vss sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
Xc1d nr vss sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
Xc1e nr vss sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
Xc1f nr vss sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
Xc1g nr vss sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
Xc1h nr vss sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
Xc1i nr vss sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
Xc1j nr vss sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47

* ripple capacitor
* 0.25 pF here; the pump and vco inputs add about 0.11 pF to make 0.36 pF
Xc2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=10.95 l=10.95

* wire loads
cwvctrl vctrl vss 3f
cwnr1 nr1 vss 1f
cwnr2 nr2 vss 1f
cwnr nr vss 6f
.ends loop_filter
