* Charge pump
.subckt charge_pump up up_b down down_b hold preset trim0 trim1 fll_up fll_down ibias vmid vctrl vdd vss

* control logic
Xiprep preset_b preset vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xipren preset_b preset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xit0p trim0_b trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xit0n trim0_b trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xit1p trim1_b trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xit1n trim1_b trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xiholdp hold_b hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xiholdn hold_b hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* switch drivers
* Preset steers both currents into vctrl, which leaves the dump node free for the preset loop.
* Each switch pair must make before it breaks, so the p gates fall fast and the n gates rise fast.
* The breaking edges must still finish within about 100 ps. A slow break keeps a vctrl switch
* conducting after its partner has stopped, and the pfet, which turns off once its gate passes
* about 0.5 V, stays on longest. The surplus up charge is a static phase offset that grows as
* vctrl falls.
Xauppa1 aup_p up vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.378 as=0.378 pd=5.62 ps=5.62 $ wider than the other breaks, so that the up switch stops with the down switch
Xauppa2 aup_p hold_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.378 as=0.378 pd=5.62 ps=5.62
Xauppb up_on_b preset aup_p vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
Xaupna1 up_on_b up aup_n vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.252 as=0.252 pd=3.94 ps=3.94
Xaupna2 aup_n hold_b vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.252 as=0.252 pd=3.94 ps=3.94
Xaupnb up_on_b preset vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xoupna1 oup_n up_b vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.252 as=0.252 pd=3.94 ps=3.94
Xoupna2 oup_n hold vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.252 as=0.252 pd=3.94 ps=3.94
Xoupnb up_on preset_b oup_n vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.252 as=0.252 pd=3.94 ps=3.94
Xouppa1 up_on up_b oup_p vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.252 as=0.252 pd=3.94 ps=3.94 $ breaks within 100 ps
Xouppa2 oup_p hold vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.252 as=0.252 pd=3.94 ps=3.94
Xouppb up_on preset_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
Xadnpa1 adn_p down vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.504 as=0.504 pd=7.3 ps=7.3
Xadnpa2 adn_p hold_b vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.504 as=0.504 pd=7.3 ps=7.3
Xadnpb dn_on_b preset adn_p vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.504 as=0.504 pd=7.3 ps=7.3
Xadnna1 dn_on_b down adn_n vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.126 pd=2.26 ps=2.26 $ breaks within 100 ps
Xadnna2 adn_n hold_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.126 pd=2.26 ps=2.26
Xadnnb dn_on_b preset vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xodnna1 odn_n down_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.126 pd=2.26 ps=2.26 $ breaks within 100 ps
Xodnna2 odn_n hold vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.126 pd=2.26 ps=2.26
Xodnnb dn_on preset_b odn_n vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xodnpa1 dn_on down_b odn_p vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.504 as=0.504 pd=7.3 ps=7.3
Xodnpa2 odn_p hold vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.504 as=0.504 pd=7.3 ps=7.3
Xodnpb dn_on preset_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94

* bias input and references
* L=2 for matching, vgs near 0.7 V at 20 uA
Xnbias ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
* 20 uA into the source reference
Xnpref vbp ibias vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
* L=2 for matching, vsg near 1.2 V
Xpref vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58

* source, five fixed units and trimmed units of 8.8 uA
* Icp is 70 uA rather than 130, because the ring's Kvco near 1 GHz measured 264 MHz/V
* at tt and the loop gain follows the measured ring.
* five units of 0.44 x the reference
Xpsrc psrc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=88.91 l=2 ad=25.784 as=25.784 pd=178.40 ps=178.40
* one unit, off with trim0
Xpsrc0 psrc pg0 vdd vdd sky130_fd_pr__pfet_01v8 w=17.78 l=2 ad=5.156 as=5.156 pd=36.14 ps=36.14
* two units, off with trim1
Xpsrc1 psrc pg1 vdd vdd sky130_fd_pr__pfet_01v8 w=35.56 l=2 ad=10.312 as=10.312 pd=71.70 ps=71.70
Xpg0pass vbp trim0_b pg0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xpg0off pg0 trim0_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xpg1pass vbp trim1_b pg1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xpg1off pg1 trim1_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* sink, same split
* five units of 0.44 x the reference
Xnsnk nsnk ibias vss vss sky130_fd_pr__nfet_01v8 w=43.28 l=2 ad=12.551 as=12.551 pd=87.14 ps=87.14
* one unit, off with trim0
Xnsnk0 nsnk ng0 vss vss sky130_fd_pr__nfet_01v8 w=8.66 l=2 ad=2.511 as=2.511 pd=17.90 ps=17.90
* two units, off with trim1
Xnsnk1 nsnk ng1 vss vss sky130_fd_pr__nfet_01v8 w=17.31 l=2 ad=5.020 as=5.020 pd=35.20 ps=35.20
Xng0pass ibias trim0_b ng0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xng0off ng0 trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xng1pass ibias trim1_b ng1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xng1off ng1 trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* steering switches
* narrow for little charge injection, saturated at low vctrl with psrc near 1.3 V
Xpup vctrl up_on_b psrc vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xpupd dump up_on psrc vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* narrow for little charge injection, under 160 mV across it at the bottom of the window
Xndn vctrl dn_on nsnk vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xndnd dump dn_on_b nsnk vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* replica amplifier inputs
* In preset the amplifier senses vctrl against vmid and drives vctrl through a follower from the dump node.
Xtgpnn ampp preset_b vctrl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtgpnp ampp preset vctrl vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xtgppn ampp preset vmid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtgppp ampp preset_b vmid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xtgnnn ampn preset_b dump vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtgnnp ampn preset dump vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xtgnpn ampn preset vctrl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtgnpp ampn preset_b vctrl vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* preset follower, off outside preset
Xnfsw fd preset vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* LVT, body on its source, vsg near 0.45 V
Xpfol fd dump vctrl vctrl sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=17.4 as=17.4 pd=120.58 ps=120.58
* about 130 uA class-A pull-up
Xpfsrc fs vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
* L=0.25 is past the short-channel knee, so off it leaks about 0.1 nA at ff and 125 C, against
* 300 nA at L=0.15. Twice as wide, so its drop at 130 uA stays within 45 mV of a 4/0.15 switch's.
Xpfssw vctrl preset_b fs vdd sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58

* replica amplifier, complementary inputs for the whole tuning window
* 8 uA tail
Xatn tailn ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 26 uA more during preset
Xatnp tailn_x ibias vss vss sky130_fd_pr__nfet_01v8 w=26 l=2 ad=7.54 as=7.54 pd=52.58 ps=52.58
Xatnps tailn preset tailn_x vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 8 uA tail
Xatp tailp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
* 26 uA more during preset
Xatpp tailp_x vbp vdd vdd sky130_fd_pr__pfet_01v8 w=52 l=2 ad=15.08 as=15.08 pd=104.58 ps=104.58
Xatpps tailp preset_b tailp_x vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* weak inversion, works from 0.6 V up
Xan1 suma ampp tailn vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xan2 sumb ampn tailn vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* weak inversion, works up to 1.15 V
Xap1 ndp1 ampp tailp vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xap2 ndp2 ampn tailp vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xand1 ndp1 ndp1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xanm1 sumb ndp1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xand2 ndp2 ndp2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xanm2 suma ndp2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* LVT load keeps the n pair saturated at the top
Xapa suma suma vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xapb sumb sumb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
* 2x output
Xapo dump suma vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
Xapc nc sumb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xanc nc nc vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 2x output
Xano dump nc vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* dump decoupling, holds the node through single-sided pulses
Xcdump dump vss sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47

* The fallback's devices stand after the others, so that every mismatch sample keeps
* the draws of the devices above.

* fallback switch drivers, off under preset
Xfupa fup_on_b fll_up vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xfupb fup_on_b preset_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xfupna fup_on_b fll_up fup_n vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.126 pd=2.26 ps=2.26
Xfupnb fup_n preset_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.126 pd=2.26 ps=2.26
Xfupip fup_on fup_on_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xfupin fup_on fup_on_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xfdna fdn_on_b fll_down vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xfdnb fdn_on_b preset_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xfdnna fdn_on_b fll_down fdn_n vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.126 pd=2.26 ps=2.26
Xfdnnb fdn_n preset_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.126 pd=2.26 ps=2.26
Xfdnip fdn_on fdn_on_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xfdnin fdn_on fdn_on_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* fallback source and sink, about 4.2 uA each
* L=2 as the other mirrors, for matching and output resistance, at the reference's own
* density, so gm/ID is near 10 for the pfet and 15 for the nfet at tt.
* 0.2 x the reference, vsd 0.27, 0.33 and 0.23 V against vdsat 0.16, 0.19 and 0.14 V
* at the window's top at tt, ss and ff
Xpfll fsrc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 4.5 rather than 4, because a 4 um nfet carries about 10 % less a micron than the 20 um
* diode; vds 0.27, 0.31 and 0.33 V against vdsat 0.12, 0.16 and 0.09 V at the bottom
Xnfll fsnk ibias vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=2 ad=1.305 as=1.305 pd=9.58 ps=9.58

* fallback steering switches
* Between packets each current flows into the dump node, which the amplifier holds at vctrl,
* so the mirror stays saturated and its drain does not move when a packet starts.
* Least width for little injection and hot leakage. An off switch on vctrl leaks about 8 pA
* through its junction at ff, 125 C, and under 2 pA through its channel.
Xpfup vctrl fup_on_b fsrc vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xpfupd dump fup_on fsrc vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xnfdn vctrl fdn_on fsnk vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xnfdnd dump fdn_on_b fsnk vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* wire loads
cwup up vss 2f
cwupb up_b vss 2f
cwdown down vss 2f
cwdownb down_b vss 2f
cwhold hold vss 2f
cwpreset preset vss 3f
cwtrim0 trim0 vss 1f
cwtrim1 trim1 vss 1f
cwibias ibias vss 5f
cwvmid vmid vss 2f
cwvctrl vctrl vss 10f
cwpresetb preset_b vss 3f
cwfd fd vss 1f
cwfs fs vss 1f
cwtrim0b trim0_b vss 1f
cwtrim1b trim1_b vss 1f
cwholdb hold_b vss 2f
cwupon up_on vss 2f
cwuponb up_on_b vss 2f
cwdnon dn_on vss 2f
cwdnonb dn_on_b vss 2f
cwvbp vbp vss 8f
cwpsrc psrc vss 5f
cwnsnk nsnk vss 5f
cwpg0 pg0 vss 2f
cwpg1 pg1 vss 2f
cwng0 ng0 vss 2f
cwng1 ng1 vss 2f
cwdump dump vss 10f
cwampp ampp vss 2f
cwampn ampn vss 2f
cwtailn tailn vss 1f
cwtailnx tailn_x vss 1f
cwtailp tailp vss 1f
cwtailpx tailp_x vss 1f
cwsuma suma vss 2f
cwsumb sumb vss 2f
cwndp1 ndp1 vss 1f
cwndp2 ndp2 vss 1f
cwnc nc vss 1f
cwaupp aup_p vss 0.5f
cwaupn aup_n vss 0.5f
cwoupp oup_p vss 0.5f
cwoupn oup_n vss 0.5f
cwadnp adn_p vss 0.5f
cwadnn adn_n vss 0.5f
cwodnp odn_p vss 0.5f
cwodnn odn_n vss 0.5f
cwfllup fll_up vss 2f
cwflldown fll_down vss 2f
cwfupon fup_on vss 1f
cwfuponb fup_on_b vss 1f
cwfdnon fdn_on vss 1f
cwfdnonb fdn_on_b vss 1f
cwfupn fup_n vss 0.5f
cwfdnn fdn_n vss 0.5f
cwfsrc fsrc vss 2f
cwfsnk fsnk vss 2f
.ends charge_pump
