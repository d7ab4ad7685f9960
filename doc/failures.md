# Design failures

Each note gives what broke, its cause and the fix. The figures in these notes come from development runs of the schematic, in each block's own testbench or in `benches/loop.py` with the blocks named, at the corner given. None of them is a sign-off figure.

## Loop bench and integration

**The behavioural divide-by-4/5 did not load.** The first behavioural divider45 picked its ratio with an XSPICE `d_mux`, and ngspice stopped with "unable to find definition of model". Cause: the instance did not fit the model's port form. Fix: both ratios are divided and a behavioural source selects the one that `five` names.

**The loop bench could not read its own waveforms.** `wrdata` was told to write vector names, and the measurement code refuses a line that it cannot parse. Fix: the bench no longer asks for names, and the columns are taken by their order.

**The ring started too slowly in the first transistor loop run.** With the ring swapped in, the open-loop search read 0.24 GHz at code 16, because the bench raised enable at 1 ns and the bias and the ring's header gates took over 20 ns to settle. Fix: enable is high from the start, and the operating point holds the first ring stage low, so the ring leaves its balanced point at once and the same way in every run.

**No bench ran under the sign-off command.** The loop and vco benches used kit buffers at the pins that the sign-off netlist does not carry, since it holds only the cells that the listed blocks use. Fix: each bench includes the kit cells it uses itself, copied from the PDK's library and never defined twice.

**The loop gain came out 1.9 times the plan's.** The ring's measured Kvco near 1 GHz is 264 MHz/V at tt against the plan's 140, because it must still tune 12 % in the narrow slow-corner window. With the plan's 130 uA pump the crossover would sit near 8 MHz. Fix: the pump current follows the measured ring at 70 uA, which puts the product of Icp and Kvco within 2 % of the plan's and leaves R, C1 and C2 as they were.

**The bypass bench did not run at the slow crossing.** Its switched duty devices had widths for tt, ss and ff by corner name, so at slow devices, -40 C and 1.71 V it stopped with "no duty device widths for corner slow_cold" (the first run of `make crossings`, before this fix). Fix: the widths are taken by the corner's process. In the rerun of `make crossings` (run `build/crossings/slow_cold-bypass`, schematic with the logic co-simulated) the ss widths moved the ring's duty to 52.7 % and 42.7 %, and the shortest pulse was 419.7 ps against the limit of 400.

**A coarser step moved the loop's static error.** To shorten CI, the closed loop ran at 35 and 30 steps a ring cycle instead of 50 (hand runs of the loop bench at tt on the schematic, with the crossings' repairs in place). The static phase error read 11.6 and 9.8 ps against 0.4 ps, and the spur -76.2 and -80.1 dBc against -67.3, so the step is numerics, not the circuit. The loop keeps 50 steps a cycle.

**KLU broke one duty sample's operating point.** With the duty bench's deck moved to KLU (0.89 of the CPU time, and the same edges to 1e-9 of a percent in a tt sample), sample 16 at ss, -40 C and 1.71 V printed "Error: 6.38358e+245, 2 out of range for ^" in the body expression of a kit xhigh_po resistor of the bias at every operating point, and the bench stopped on the error (a clean-clone sign-off run with the duty deck on KLU, before this fix). The same sample ran clean with Sparse in the two runs before. Fix: the duty bench stays on Sparse.

## Phase-frequency detector

**The reset delay was too long.** The first cut used L = 0.6 in the delay chain, which gave 812 ps of delay and a 1.05 ns minimum pulse at tt. Cause: a stage's delay grows roughly with the square of L, since drive and gate load both change. Fix: L = 0.25 in the first three stages, for 305 ps at tt, 395 ps at ss and 239 ps at ff.

**The complementary outputs were skewed.** The first cut had up and up_b 12 to 20 ps apart, crossing at 1.07 V, and a wider pass gate made the falling edge worse. Cause: the inverter path was the slow one, not the pass gate. Fix: a stronger first inverter (1.2/0.5) against a 0.84/0.42 pass gate, for under 8 ps at every corner with the pump as load.

## Clock mux and output driver

**A latch clear forced the enable high.** The first netlist took NOR(latch, clear) and inverted it. It was found by reading the netlist before the first run. Fix: an inverter, then NOR(latch_b, clear), so the enable is the latch and not the clear.

**The latch was slow at ss.** With minimum pass gate and NOR, the enable settled 317 ps after the ring's falling edge, only 208 ps before the next rise at 45 % duty. Fix: a wider input pass gate and clear NOR, for about 245 ps after the falling edge.

**The mux and driver shifted the duty cycle.** The first clock gates gave 49.58 % at tt, and the first output stage (20/9) gave 109/80 ps edges and a -0.6 % shift. Fix: a 1.1 um first-stage NMOS (50.05 %) and a 21/8.5 output stage (104/84 ps edges, +0.17 %).

**The output duty cycle left its window on the drawn ring.** With the extracted ring in the duty benches, 20 mismatch samples gave 49.6 to 55.4 % at tt, 50.0 to 57.1 % at ss and 50.1 to 55.1 % at ff, and 49.9 to 56.0 % at ss with the ring at 0.8 GHz, against 45 to 55 % (clean-clone CI run of commit 4bd76b3; the schematic ring gave 49.4 to 53.6 %). Two causes add up. The nominal ring's own duty at tt rose from 49.7 to 50.6 % on the extraction, which loads the tap differently, and the extraction's 120 devices (the schematic's 63, split into fingers) redrew every mismatch sample of the devices after it in the netlist, so sample 3 now lies 3 to 5 points above the median at every corner, with the output driver adding about 3 points over the ring's own duty in it. The cold row (ss, -40 °C, 1.71 V) moved up to 46.2 to 54.4 %, so moving the whole distribution down cannot hold both ends, and the spread itself must shrink.

**The duty's spread came from narrow standard nfets between o3 and the pin.** The kit scales nfet_01v8 threshold mismatch by a short and narrow channel factor, and banks of 40 diode-connected devices at ss devices, 27 °C, gave 32 and 43 mV of Vgs sigma for a 0.6/0.15 nfet in two draws and 43 mV for the driver's 0.5/0.15, against 14 mV for a 0.84/0.15 pfet and 18 mV for a 0.6/0.15 nfet_01v8_lvt (development runs with seed 7). The repair took three steps, each judged by the sigma of the 20 samples at ss and at ss, -40 °C and 1.71 V (development runs of the duty bench on the extracted ring):

| step | what changed | ss: out sigma, range (%) | cold: out sigma, range (%) |
|---|---|---|---|
| before | | 1.72, 49.95 to 57.08 | 1.86, 46.24 to 54.44 |
| 1 | the mux's gates on the ring path 2x wide, the driver's first stage 3x and its second 2x, the tap's second inverter 2x | 1.54, 51.30 to 56.95 | 1.71, 50.18 to 56.68 |
| 2 | both tap inverters' nfets (and their dummies') LVT | 0.88, 53.95 to 57.34 | 1.11, 53.34 to 58.14 |
| 3 | the tap's second pfet from 4 to 2.3 µm | 0.86, 47.96 to 51.11 | 1.11, 46.17 to 50.65 |

Step 1 took the spread that the mux and driver add over the ring's clock down to a near constant, but left the ring's clock at 1.45 points of sigma, so most of it was the tap's first inverter, which trips on the slow edge of o3. A wider first inverter would load every ring node (RP-1), so its nfet became LVT at the same size instead, which halved the ring clock's sigma (0.80 points) with no new load on the ring. Steps 1 and 2 raised the mean at ss from 52.6 to 55.5 %, about 1 point of it from the LVT device's lower trip point and 2 from the wider driver, and a narrower pfet in the second inverter, which loads only the tap's middle node, brought it back: 4 µm gave 55.8/55.5/56.0 % nominal at tt/ss/ff, 2.5 µm 51.7/50.6/52.3 %, 2.2 µm 50.3/49.0/51.1 % with 47.8 % cold, and 2.3 µm 50.8/49.6/51.5 % with 48.5 % cold, the balance between the cold row's low end and the 0.8 GHz row's high end at ff. Over 20 samples the three duty rows now read 49.35 to 52.32 % at tt, 47.96 to 51.11 % at ss and 50.18 to 53.12 % at ff, 46.17 to 50.65 % cold, and 49.86 to 53.57 % at 0.8 GHz (development runs of the duty and duty8 benches, extracted ring, and the clean-clone CI run of commit b84eb55, which gave the same figures to every printed digit). The ring's top band at ss stayed at 1.163 GHz (`signoff run signoff/ring.toml`) and `range_high_wires` at 1.126 GHz (development run at ss with the tap's second pfet at 2.5 µm, which does not load the ring nodes). With nominal devices at every crossing of -40, 27 and 125 °C and 1.71 and 1.89 V the duty lies between 48.45 % (ss, -40 °C, 1.71 V, the cold row's point) and 52.00 % (ff, 125 °C, 1.89 V), and at 0.8 GHz it reads 52.20 % at ff, 125 °C and 1.89 V (development runs with `--samples 0`), so no crossing outside the rows' points sits nearer a limit than the rows' own points by more than half a point.

**The bypass bench's duty devices no longer gave 55 and 45 %.** Its switched devices sit beside the tap's first inverter, whose nfet and load the repair changed. With their old widths the ring's clock read 55.0/45.0 % at tt but 53.7/42.9 % at ss and 55.7/45.9 % at ff. Fix: widths found again from open-loop runs of the duty bench's deck at each corner with the devices switched in (55.00/44.99 % at tt, 55.12/44.96 % at ss, 55.05/44.99 % at ff). In the closed loop those widths gave 54.53/45.11, 54.89/45.29 and 54.43/45.10 %, with shortest pulses of 442.2, 437.4 and 446.1 ps (development run of the bypass bench), so each width was raised by the shortfall over its open-loop slope. The clean-clone CI run of commit b84eb55 then read 54.89/44.86 % at tt, 55.05/44.74 % at ss and 55.00/44.94 % at ff, with shortest pulses of 438.4, 435.3 and 440.3 ps.

## Phase splitter and dividers

**The first steering divider miscounted at 1.6 GHz at tt.** It had a tail to load ratio of about 2.6 and a NAND set-reset hold, and the divider bench counted 15 and 18 errors. Cause: the load node fell only to about 0.5 V, close to the NAND's NMOS threshold, so the NAND fought itself and the slave never set in the half period. Fix: a 5 x 5 um tail MIM against 1 x 1 um loads, which brings the low level to about 0.3 V, and a lighter output buffer.

**The divider topped out at 1.6 to 2.0 GHz at ss.** Cause: a NAND set-reset flips its two outputs one after the other, so the master's second output was still moving when the slave began to evaluate. Fix: a hold stage that drives both outputs at once, a stronger splitter output (1.26/2.4) and 1.26 um precharge devices.

**The splitter crossing drifted to 54 to 59 % at ss.** Cause: the rise and fall balance moves between 125 C and -40 C once the output stage is strong. Fix: a PMOS to NMOS ratio of 1.9 and a stronger cross-coupled pair, for 43.9 to 55.8 % over corners.

**The divider was sensitive to load on its load nodes.** With 2 fF extra it failed 2.0 GHz at ss, and with 6 fF extra it failed 1.6 GHz at ss. Cause: the evaluation was limited by the series pair and tail switch. Fix: 1.5 um pair and tail switch, 1.5 um set PMOS and 1.26 um reset NMOS. It now divides 2.4 GHz at ss nominally and 1.6 GHz at ss with 6 fF extra. Because about 80 % of the load capacitance is device and wire loading, the ratio will move once the block is drawn.

**The divide-by-2 started late when slow and cold.** At ss devices, -40 C and 1.71 V (the crossing slow_cold, run `build/crossings/slow_cold-divider`), the divider bench counted 2 errors at 1.6 GHz, although the chain divided correctly once running. Cause: vdd is then about Vtn + |Vtp| of the hold latches' keepers, so a latch that starts balanced at 0.70 V has almost no gain, and that level is under the steering pair's 0.83 V threshold. Only the weak keepers pulled the state apart, and the first divided edge came about 8 ns after the clock. Fix: LVT keeper pull-ups (0.84/0.35 um), which lift the balanced level to 0.89 V and give the latch gain. The first divided edge now comes at 1.6 ns, the chain divides up to 2.1 GHz at slow_cold (it was 2.0 GHz once running), and every sign-off corner and crossing counts without error (runs `build/divfix/*-after`). Wider standard keepers (2x and 3x) and LVT keeper pull-downs started at 7.6, 6.9 and 5.7 ns, and LVT pull-ups at 0.42 um left only 17 mV over the pair's threshold. The case is kept as the row `divider_counts_cold`.

**The drawn divide-by-2 missed 1.6 GHz when slow and cold.** With the first layout, extracted for capacitance only, the divider bench at ss devices, -40 C and 1.71 V miscounted both 1.6 GHz cases (row `divider_counts_cold`, `signoff sim signoff/pll.toml divider --corner ss --at temp=-40 --at vdd=1.71`, extracted divider). Extraction put about 2 fF on each load node against the 1 fF estimate, 3.9 to 4.7 fF on each output of the hold latches against 1 fF, and 4.4 fF on each clock against 2 fF. Taking any one of these groups out of the extracted netlist restored the count, so the loss is spread over the wiring and no single wire causes it. Wider reset devices, a wider pair and tail switch and weaker keepers did not restore it. Fix: set PMOS of 1.8 um (from 1.5 um) and sense inverters 1.5 times wider (0.63 and 1.26 um), which divided 1.7 GHz in the same case on the first extraction. The layout's PMOS row and supply rail were raised by 0.3 um to fit them. With the redrawn layout the same bench counts without error, and the ring tops out at 1.489 GHz there.

**Drawing the divider moved its margins at ss.** At ss (1.71 V, 125 C) the divider, driven by the schematic phase splitter and loaded by the schematic divide-by-4/5, divided up to 2.4 GHz as the schematic before drawing (1.5 um set devices with wire estimates, the low level of its load nodes 0.265 V at 1.6 GHz) and divides up to 1.8 GHz drawn and extracted (2.0 GHz miscounts by one edge, low level 0.322 V at 1.6 GHz and 0.315 V at 0.5 GHz). The schematic with today's sizes and no wiring divides up to 2.8 GHz (low level 0.259 V). The margin over the 1.6 GHz that the band search needs fell from 50 % to 12 %, and over the ring's own top at ss (1.262 GHz) from 90 % to 43 %. The runs are `make divider-sweep`, which steps a divide-by-4 chain from 1.6 to 3.2 GHz in 0.2 GHz steps on the extracted divider and on today's schematic, and the same sweep on the schematic of commit 8c5b509, before drawing.

## Ring oscillator

**The operating point failed and the initial condition was dropped.** Wire capacitors had been put on misnamed nodes, which left a node with only a capacitor on it, so the matrix was singular. Fix: the names were corrected, and each device net was checked to carry exactly one `cw*` capacitor.

**The V-to-I node solved at 2.4 kV.** After the bench altered vctrl, Newton landed on the negative branch of the voltage coefficient in the xhigh_po model, and tuning looked negative. Fix: the V-to-I resistor is high_po, whose model is linear.

**A slow start corrupted the frequency.** The ring needed about 12 ns to start, and the header gate (about 0.5 pF) kept drifting for 15 cycles, so the bench read 0.89 GHz instead of about 1.27 GHz. Fix: a 50 to 70 uA reference with smaller headers, for a 2.3 ns start, and the bench checks that the clock has settled.

**The ring was not set by its starving current.** With 40 um headers and 4/2 um inverters, tuning came out at -1 %, because the inverters set the speed. Fix: 8/4 um inverters and headers at 9 times the mirror.

**Tuning collapsed at ss.** The first cut tuned 13.4 % at tt but 7.8 % at ss, where the window is narrower, the resistor is higher and the ring answers less to current. Fix: 23 % of tuning at tt for 13 % at ss. The price is a Kvco of 268 MHz/V near 1 GHz at tt, against the plan's 140, so the pump current follows the measured Kvco (see the loop notes).

**Codes were out of order at ss.** Code 16 ran 1.4 % faster than code 15. Cause: the floating plate of an off MIM is clamped near vss by its switch, so the upper bits add less than their weight when hot. Fix: bits 2 to 4 are 5 to 12 % larger, for steps of 1.2 to 5.4 % at every corner. A transmission gate on the top plate would be the cleaner fix.

**The clock duty was 46 to 49 %.** Fix: the first tap-buffer NMOS went from 0.42 to 0.6 um, for 50.4 to 51.5 %.

**The ring's current carried the bias noise straight to its frequency.** About 37 of the 48 uA behind pb was the fixed floor current, mirrored nine times into every header and footer with no filtering. An estimate at tt from simulated sensitivities and device noise (`build/noise/run7-tt`, the design before the repair) put this path at about -74 dBc/Hz at 1 MHz, against about -104 dBc/Hz from the ring's own devices, and near 19 ps of jitter in the closed loop. Fix: the floor has its own diode and an RC filter (10 Mohm xhigh_po and 1.5 pF of MIM, a pole near 11 kHz) on the gates of separate floor headers and footers, and the vctrl path runs its V-to-I at three times the current through 1:3 mirrors. The same estimate now gives -102.5 dBc/Hz for the whole current path and under 1 ps of jitter from it (`build/vco/noise-final-tt`).

**The split floor alone was not enough.** With the floor filtered but the vctrl path still mirrored 1:9, the current path gave -95.7 dBc/Hz at 1 MHz at tt, because the V-to-I and its mirrors then dominated. Fix: the V-to-I runs at three times the headers' current through 1:3 mirrors. Lengthening the vctrl headers to L = 1 gained nothing and dropped pb to 0.81 V, so it was reverted.

**The filter settled too slowly for the sequencer's wait.** A 4 pF filter capacitor took 410 ns to settle after enable at tt, because the diode current slews it from the disable clamp at vdd, and the sequencer waits 320 ns. Fix: 1.5 pF, the fast-settle transmission gate across the filter resistor while preset is high, and the floor diode fed from the unfiltered node. A 1 um gate gave 290 ns at ss, so it is 2 um, for 130, 215 and 145 ns at tt, ss and ff.

**The floor filter leaked when hot, and the search counted a ring that the loop then lost.** The disable clamps sat on the filtered floor nodes (pff and nff), so the off 0.84/0.15 um PMOS clamp leaked into the 10 Mohm filter when hot, and the transmission gate that holds pff at pf during the search hid that until preset fell. The floor bench (band 12, vctrl at vdd/2, the design before the repair, `signoff sim signoff/pll.toml floor --corner ff` in `build/floor-before2`) read pff 185.5 mV above pf at ff, 125 C and 1.71 V once the floor had settled, and the ring 9.13 % slower than in the search's state (10.02 % at 1.89 V). At -40 and 27 C the change was 0.02 to 0.29 %. The 16 us filter took about 50 us to get there, longer than any bench ran. Fix: the clamps moved to the floor diodes (pf and nf), whose low impedance swallows the leakage, and the filters became 530 kohm xhigh_po with the same 1.5 pF (a pole near 200 kHz, 0.8 us), so the filtered nodes carry no leakage path and relax within a few microseconds. The floor bench now reads 0.04 % at ff, 125 C and 1.71 V, and at most 0.30 % at tt, ss, ff, sf and fs over -40 to 125 C and 1.71 to 1.89 V (`build/floor-after`, `build/floor-tt`, `build/floor-ss`, `build/floor-sf`, `build/floor-fs`). With the floor at full current when hot, the ring's vctrl share is smaller at ss, so the least overlap there fell from 7.1 to 6.3 % and f_high rose from 1.244 to 1.254 GHz (vco bench at ss, `build/vco-ss`).

**The top band missed at ss once the wire loads were sized from a floor plan.** With ring nodes at 5.5 fF instead of 2 fF, f_high at ss was 1.063 GHz. More floor current raised f_low at ff to 0.784 GHz, past 0.75 GHz, and a 20 % larger bank then gave 1.086 GHz at ss. Cause: the off-state junctions of the switches of bits 2 to 4 loaded the ring. Fix: those switches are half of binary width, for 1.244 GHz at ss, and 1.079 GHz at ss with every wire estimate of the ring doubled (0.99 and 1.05 GHz with the earlier cuts).

**Adjacent bands overlapped by 4.6 % at ss devices with low R and C.** At the crossing ss_low_rc (125 C, 1.71 V, run `build/crossings/ss_low_rc-vco`) the overlap at code 15 was 4.58 %, and every carry (codes 3, 7, 11, 15, 19, 23) dipped. Cause: the kit's MIM model adds a fixed length to each drawn side (0.055 um at low C, 0.245 um at high C), and an off switch leaves its junction in series with the floating plate. Both take more of the small bits' weight, and more so as the MIM capacitance falls, so bits 2 to 4, drawn larger than binary to keep the codes monotonic at ss, added 24 to 36 % more than their binary weight at low C. Fix: bit 1 from 1 x 2.43 to 1 x 2.70 um and bit 4 from 4 x 5.4 to 4 x 5.3 um, which gave 5.95 % at ss_low_rc and 7.07 % at ss, with range_high_wires at 1.078 GHz (runs `build/vcofix`).

**The model bench's ring runs failed at ff devices with high R and C.** At that crossing (-40 C, 1.89 V, run `build/crossings/ff_high_rc-model`) the ring characterisation stopped with 7 rising edges where 9 were needed. The ring runs size each transient from the period of the run before, and a probe run of twice the last period goes first wherever vctrl changes. The characterisation jumps from code 0 to code 31 at one voltage, which slowed the ring 3.1 times there (1.345 to 0.433 GHz), so the probe caught too few edges and the next run was too short. Fix: the probe runs four periods ahead. The vco bench at tt gives the same figures to 1e-4 (run `build/lead/vco-probe-tt`).

**Swapped band bits stopped the vco bench instead of failing it.** A planted fault that swapped the gates of band bits 3 and 4 on every stage made the vco bench stop at code 8 with "8 rising edges, need 2 to settle and 7 to measure" at tt, ss and ff, in copies of the project outside CI, so it printed no overlap to fail. Cause: each code's run length and time step follow the period of the code before, so a code more than about 30 % slower runs out of edges and one more than 10 % faster trips the step check. A stop is no catch, so the short-bench circuit fault is a divide-by-4/5 slip instead, and the gap stands in `signoff/pending` (`vco_bench_code_steps`).

**The first drawing of a ring stage column failed DRC in both decks.** KLayout found off-grid contacts and li in the switches' substrate tap and 0.01 um li gaps where the buffer's supply li met the footer's column li, and Magic also found each bank via2 under 0.1 um from its MIM (capm.8), because Magic grows via2 by 0.04 um on reading the GDS (`signoff run build/stage/stage.toml --only drc`, the column alone). Fix: `layout/ring.py` puts every box corner and every contact centre on the 5 nm grid, the li extensions overlap the column li, and each via2 sits 0.3 um from its MIM in a 0.5 um plate margin.

**The drawn ring's taps sat too close to the edge of their implant.** The rail taps of every stage column ended 0.1 um inside the column's nsdm and psdm, and so did the left edge of the bank switches' substrate tap, against the 0.125 um of nsd.5a and psd.5a. A KLayout check of the ring's GDS at commit 680382c reported 6 violations of each. Neither the kit's KLayout deck nor Magic's full rules measure this enclosure away from a butted junction, so the sign-off's DRC passed the cell. Fix: the rail taps stop 0.125 um inside the column's edges and the bank tap sits 25 nm further right, and `tests/test_layout_implants.py` measures both rules on both drawn cells. The extraction's wiring stays at 179.66 fF, and no net moved by more than 0.008 fF (`signoff run signoff/ring.toml --only pex` before and after the fix).

**The drawn ring failed LVS on its wire estimates.** The lvs check refuses the `cw*` capacitors of `circuits/ring.spice` as ideal elements, which no layout can match, and they stay there until the ring's layout key lands in `signoff/pll.toml`. Fix: `make layout` writes a copy without them to `build/schematic/ring.spice`, and `signoff/ring.toml` matches the layout against that copy.

**The ring's own bench stopped on the clock mux's flip-flops.** With the ring alone in the netlist, the vco bench took the clock mux from `circuits/`, but its deck copied only the kit buffers that the bench itself uses, so ngspice stopped on an unknown `sky130_fd_sc_hd__dfrtp_1`. Fix: the bench also copies the kit cells named in the cells it includes.

**The extracted ring runs 8 to 10 % slower than the schematic with its estimates.** The estimates put 5.5 fF on each ring node and 1.3 fF on each stage's source nodes, from a sketch with the bank beside each stage. The drawing stacks the bits under the stage and runs each node on its own track across all three columns, and extraction gives 10.7 to 10.9 fF on each node, 3.6 to 5.0 fF on the source nodes and 0.8 to 3.0 fF on the bits' bottom plates. The top band at ss fell from 1.254 to 1.162 GHz, still over the 1.10 GHz at which the layout key was to land, so the ring was not resized. With the layout key in `signoff/pll.toml` every bench simulates the extraction (vco bench at each corner, extracted ring, development runs of commit cae290d):

| corner | lowest band (GHz) | highest band (GHz) | least overlap (%) | Kvco near 1 GHz (MHz/V) | code nearest 1 GHz | ring power (mW) |
|---|---|---|---|---|---|---|
| tt, schematic with estimates | 0.566 | 1.683 | 14.8 | 243 | 12 | 1.33 |
| tt, extracted | 0.512 | 1.538 | 16.2 | 251 | 9 | 1.29 |
| ss, schematic with estimates | 0.429 | 1.254 | 6.3 | 149 | 4 | 1.05 |
| ss, extracted | 0.395 | 1.162 | 6.9 | 154 | 2 | 1.02 |
| ff, schematic with estimates | 0.713 | 2.173 | 25.2 | 331 | 23 | 1.68 |
| ff, extracted | 0.642 | 1.971 | 27.4 | 337 | 18 | 1.63 |

The schematic rows are from the clean-clone CI run of commit 30caf4e. The lock band at ss now lies two codes from the top of the bank, against four before.

**The band-bit fault would have patched a schematic that no bench simulates.** Once the ring's layout key landed, every bench of `signoff/pll.toml` took the drawn ring's extraction, so swapping bits 3 and 4 in `circuits/ring.spice` alone would have changed nothing that runs (found on reading the fault before the run). Fix: the fault's patch also swaps the labels of band buses 3 and 4 in `layout/ring.py`, so the drawing carries the same slip, LVS still matches, and the extraction runs out of order.

## Bias, charge pump and loop filter

**The bias core sat at the wrong operating point.** The first cut used 4/4 PMOS devices, but pfet_01v8 has a threshold near 1 V at long L, so the diode needed 1.64 V and pushed the other branch into triode. Fix: 16/2 PMOS devices with about 1.2 V of gate drive.

**Preset was too slow through a single-stage amplifier.** The amplifier had to supply the filter's current through its own transconductance, which left 75 mV of error and took 430 ns to reach 18 mV. Fix: the amplifier drives a follower onto vctrl.

**An NMOS follower gave the amplifier an offset.** It put the dump node near 1.5 V and starved the amplifier's PMOS output stage, for a -13 to -18 mV offset. Fix: an LVT PMOS follower with its body on its source, for 2 mV or less.

**The steering switches broke before they made.** The source's common node charged while both switches were off and then emptied into vctrl, about 28 fC a cycle. Fix: skewed drivers so that each pair makes before it breaks.

**The dump node sagged under long one-sided pulses.** With 4 uA tails the amplifier gave only 16 uA, so a 2 ns error every cycle moved the dump node 0.5 V and the pump delivered 79 % of its charge. Fix: 8 uA tails, for 97 %.

**The header fixes the mismatch seed.** The sign-off header's `.option seed=1` fixes the samples, and a later seed option does not change them. The mismatch samples in development ran from a copy of the header without that line. The cp bench must take its seed from the sign-off command.

**The bias did not start when cold.** After a 10 us supply ramp, or enable at a full supply, the bias sat at 1.2 uA instead of 20 uA at tt, -40 C and 1.71 V (0.86 uA at ss), in the bias bench on the design before the repair (`build/bias/sim-bias-old`). Cause: the kick device joined the PMOS and NMOS diodes, which settled at 0.58 V, below the sense transistor's threshold when cold, so the kick never released and the core stayed in weak inversion. Fix: the start-up senses the core's own current. A copy of it (half of the PMOS diode) flows into a 400 kohm xhigh_po resistor, and a NOR of that node and the disable drives the kick devices, which are off once the copy passes about 2 uA. The bias now starts within 1 part in 10^4 of its working point at every corner from -40 to 125 C and 1.71 to 1.89 V, and settles in 143 ns at the worst case (ss, -40 C, 1.89 V).

**A long-channel sink failed at ss.** A w = 0.42 um, l = 20 um NMOS stack as the sense load failed the model's parameter checks at ss, and l = 40 um at that width has no model. Its channel capacitance also released the kick 70 ns late. Fix: a kit xhigh_po resistor as the sense load, which releases in about 12 ns.

**The kick overshot.** An l = 1 um kick on vp drove ibias_vco to 38 uA before it settled 125 ns later. Fix: an l = 2 um kick.

**Longer core devices missed the settling budget.** With the NMOS core at l = 3 um the bias settled in 208 ns at the slow corners, and 152 ns at l = 2.6 um. The NMOS core is l = 2 um (w = 10 um), which lowers the output current's flicker by 5 dB at 10 kHz at tt.

**The 0.8 GHz loop missed lock at ff with a static offset of -52 ps.** The lock point there is 0.777 V, on the slowest band (loop8 bench at ff, schematic). Cause: the pump's switch drivers broke each switch pair with 0.42 um devices, so the breaking gate edges took 300 to 400 ps. The up switch is a PMOS that turns off only once its gate passes about 0.5 V, so it conducted about 40 ps longer than the down switch and added 2 fC of up charge a cycle at ff. Gate edges coupling into the sink's large drain added a term that grows as vctrl falls. The pump and PFD alone, with the filter's capacitor held at 0.777 V, balanced their charge at -29 ps. First attempt: break pull-ups of 1.68 um, pull-downs of 0.84 um and steering switches halved to 2 and 1 um, for -38.7 ps in the loop at ff. Fix: the same with 2.52 um break pull-ups on the up switch, so that it stops with the down switch. The pump alone now balances at -9 ps at ff, +4.5 ps at tt and +7.8 ps at ss, the loop with N = 8 locks at ff with -23 ps, and the loop with N = 10 at tt gives -2.5 ps. Most of the remaining offset at ff was the charge that the loop needed to follow a slow fall (3 mV/us) of the ring's floor-filter node during the run. That fall was the 16 us floor filter relaxing after preset (see the ring's notes), and with the 0.8 us filter the loop with N = 8 at ff locks with +5.3 ps (loop8 bench at ff, run `build/c1-loop8-ff`, schematic with the extracted divider).

**The held pump leaked into vctrl when hot.** With hold high, preset low and the fallback idle, the pump put 215 nA into vctrl at 0.45 V, 84 nA at vdd/2 and 29 nA at 1.44 V at ff, 125 °C and 1.89 V, and up to 36 nA at tt and 6 nA at ss, both at 125 °C (runs `build/leak-ff-before`, `build/leak-tt-before` and `build/leak-ss-before`, schematic). In the fallback the main pump is held for every 2.56 µs window, so at ff that moved the ring by about three counts a window. Cause: the preset pull-up's 4/0.15 µm switch sees vdd on its far side outside preset, and at L = 0.15 µm the kit's pfet leaks 297 nA with its gate at its source and 1.6 V across it, against 5 nA at 0.18 µm and 0.06 nA at 0.25 µm (development runs of one device). The sign-off pairs ff only with -40 °C, so no row saw it. Fix: an 8/0.25 µm switch, whose drop at 130 µA is within 45 mV of the old one's. A second switch in series or a source turned off with preset would leave a node held only by leakage, on which the operating point fell back to ngspice's transient and read a current that had not settled, and switching the source's gate would also kick vbp, which feeds the main pump and the amplifier's tails. An HVT switch of 8/0.15 µm would leak 0.7 nA. The held pump now leaks at most 0.99 nA at ff, 125 °C (row `pump_hold_leakage`, runs `build/leak-*-after`).

## Logic

**The first register read after reset returned 0.** The pclk reset synchroniser releases the registers only from the third pclk edge. The bench now waits 100 ns after reset before its first access, and the logic's guide says so.

**The reset test counted 29 unknown bits.** Reset was declared low from time zero, so no falling edge reached the fb-domain flops. Fix: the testbench drives reset from X to 0.

**Icarus rejected an enum in a conditional expression.** Fix: an if/else.

**The monitor decided half a cycle after its sample.** With fb timed at 3.5 ns, the first flow run on the new monitor missed setup by 0.74 ns at the slow corner (`signoff sim signoff/pll.toml flow`, run `build/flow-try1`), because the flop's clock-to-output alone is 0.87 ns there. An OR of up and down in front of one sample flop also missed its 1 ns bound by 0.10 ns. Fix: the monitor decides on the falling edge of fb, a whole cycle after its sample, and up and down have a sample flop each, with the OR after them.

**The arm synchroniser ran on the wrong edge.** It synchronised on the rising edge of fb and fed decisions taken on the falling edge, and the flow stopped at clock-tree synthesis with -0.48 ns (run `build/flow-try2`). Fix: a synchroniser on the falling edge of fb.

**The hold came a cycle late once the decisions moved to a whole cycle.** The refloss bench at tt (schematic with the extracted divider, logic co-simulated) held the pump 2.56 periods after the last reference edge, vctrl moved by -38.5 mV and the holdover drift rose to 0.97 %. Fix: the pump is held at the first falling edge of fb at which the registered up and down samples show a request. The same bench then gave 0.012 % (run `build/refloss-final`).

**Bypass writes queued behind the register transfer.** The bypass bench wrote every 60 ns, inside the transfer's 80 ns round trip, so each write landed 20 ns later than the one before and moved the reference edge that launched a switch. Fix: the bench writes every 80 ns, and after the stopped reference it waits until bypass has returned to the sequencer.

**The fallback's first logic failed 53 of the logic bench's cases.** Its first run (`signoff sim signoff/pll.toml logic`, development commit of the fallback's first draft) stopped at the bench's 12-minute time-out at case 429 of 500. Of the 428 cases run, 53 failed: `unreachable_slow` and `unreachable_fast`, whose checks did not yet expect the fallback, four forced and dithered cases, three stop cases and 45 points of the fallback's ring sweep, which held a band reading +2 in every window without stepping it. The band-step rule (a history of eight errors, replaced by a run of one sign counted from its first error), the packet timer (one count of fb edges, replaced by counts and cycles per count) and the table (from the pump's measured currents in place of a typed 4 µA) were rewritten together, and which change mended which case was not recorded. The next run failed one case of 500 and took 7.5 minutes.

**The slow dither case strayed 1.31 counts on the bench's own ring.** `fll_dither_slow_10` ran on the bench's slow table, from the schematic ring of an earlier commit, and settled on band 3, where the packet table (made for the drawn ring) gives 0.97 of a count per count of error: the drawn ring runs band 3 at about 80 MHz/V at ss and that table at 149 MHz/V. A count that read -2 with the ring 0.62 counts low was answered by a step of 1.93 counts. Fix: the dither cases run on the drawn ring's tables at ss and ff, written from the vco bench's log of the clean-clone CI run of commit f1ec57e by `benches/plot_tuning.py` (`tests/cases/drawn_ring/`), and the table must be generated again whenever the ring changes. On them the ring's own count stayed within 0.64 of 256 after the first zero count.

**A count within one was taken as settled while the ring was nearly two counts off.** The model's fallback figures first judged the 4096 cycles after the first window that counted 256 ± 1. At tt with N = 8 the windows read +6, +1, +2, 0, and the worst window over the 4096 cycles was 0.449 % against the 0.39 % row, with the ring about 1.9 counts off during the window that read +1 (`benches/logic.py --fll` on the model bench's parameters at tt). Fix: the fallback is settled from its first zero count after its last count more than one away, for the model's figures and for the dither cases. The worst window is then 0.25 % over tt, ss and ff.

**Band 21 at N = 8 has no packet length inside the gain window.** It locks at tt near the top of the window, where the ring's gain is about 66 MHz/V, and at ff with about 280 MHz/V, so its gain per count spreads five times. The table first took the length nearest the window's middle on a log scale (5, gains 0.21 to 1.06). A gain over 0.9 overshoots a count that reads one off, while a low gain only settles more slowly, so such a band now takes the longest length that keeps its largest gain under 0.9 (4, gains 0.17 to 0.85).

**The fallback's packet counters missed setup at the slow corner.** With fb timed at 3.5 ns, the first flow run on the fallback's logic missed setup by 0.18 ns on a path from `ref_lost` into the packet counters, through the priority of stop, start and count in front of every counter flop (`signoff sim signoff/pll.toml flow`, run `build/flow`). Taking the stop one divided edge late left -0.08 ns, now from the packet's start flag (run `build/flow2`), and decoding each edge's action from flops alone left -0.62 ns, because synthesis merged the count's select into its decrement (run `build/flow3`). Fix: the count keeps its next value registered, the counters' next values are written flat with the clear as their last gate, and the counters clear on the edge after a packet ends or stops. The flow then met setup by 0.080 ns and hold by 0.071 ns (run `build/flow4`, 2274 cells), and by 0.152 and 0.071 ns on 2362 cells in the clean-clone run of commit cd88517, after the band step's test changed. The pins still fall at once, because the top level gates them with `ref_lost`.

**The planted search slip ran the logic bench past its time-out, so the fault was not caught.** In the clean-clone `.ci/run` of commit d5cff41 every row passed, but the copy with the search's slip (`search_keeps_slow_bit`) ran the logic bench for 25 minutes and was stopped, and a run that gives no figure does not count as a caught fault. The slip leaves the search on band 31 with the ring at half its target, and each of the 222 points of `fll_sweep` then waited the whole 250 µs for the fallback to walk the bands, 7 s each. It also showed that the band step was slow at the window's edge: the count read -135, -124, -124, -123 and so on, each a count smaller than the one before, so the test of any shrinking restarted the run and the first step came only at the fifteenth window. Fix: `fll_sweep` judges the search's band at entry as `ring_sweep` does at lock, and the fallback steps the band when the eighth error of a run is not under half the first.

## Benches and sign-off time

**Ending the closed loop early read the spur worse.** To save CPU time the loop bench paused every few reference cycles and ended once the last 31 offsets lay within 50 ps, the last 20 held lock and the error no longer grew. At tt the run then ended near 850 ns instead of 980 ns, and since the error still shrinks slowly at that point, the phase error read 31.7 ps against 25.0 and the spur -54.0 dBc against -57.8 (and -52.0 against -58.1 at ff), with lock and power unchanged (loop bench on the schematic with the extracted divider, development runs of the loop's branch). Fix: the closed loop runs to its full stop again, and the same bench at tt then gave 24.98 ps and -57.8 dBc in 10.0 CPU-minutes (`signoff sim signoff/pll.toml loop --corner tt`, run `loop_tt` of this work).

**The bypass bench stopped on "Timestep too small" at 20 ps.** With the step raised from 25 ps (40 a ring cycle) to 20 ps, four runs at tt stopped with a step of about 2.5e-23 s, each exactly on a reference edge that a case had moved, in the first two runs at the same edge (bypass bench at tt, schematic with the extracted divider and the logic co-simulated). The cause was not isolated. A rounding of the step against the moved edges' breakpoints is suspected. Fix: a 19.9 ps step, with every case's edge shift as before. The bench now fails on such an abort instead of reading the partial data.

**The logic's reset wiped out the bypass bench's locked start.** Started with vctrl and the filter at the lock point, the loop at tt was not locked by 1065 ns, with vctrl between 1.1 and 1.35 V, because the logic holds enable low for 25 ns and preset, hold and band at their reset levels from 16 to 105 ns, which drove the core away from its initial conditions. Fix: the bench holds enable, hold, preset and band at their locked levels until 150 ns, and the run fails unless the logic drives the same levels itself by the handover.

**The refloss holdover figure was taken from a loop still pulling in.** The bench took its baseline as the mean frequency over the ten periods before the reference stopped, 0.03 to 0.10 % off the target because the loop was still pulling in, and it ran at 40 ps steps, 25 a ring cycle. Fix: 20 ps steps, the loop started at its lock point with the logic already tracking, and the holdover measured against N times the reference frequency. The figures before and after (refloss bench, schematic with the extracted divider and the logic co-simulated; before from the clean-clone sign-off run of commit 26b3e8d, after from development runs of the refloss branch at each corner):

| corner | flag before (periods) | flag after | holdover before | holdover after | vctrl change after the loss, before and after (mV) |
|---|---|---|---|---|---|
| tt | 3.55 | 3.56 | 0.17 % | 0.34 % | -7.6, -12.5 |
| ss | 3.52 | 3.53 | 0.14 % | 0.03 % | +2.9, -9.5 |
| ff | 3.60 | 3.58 | 1.00 % | 0.73 % | -29.2, -16.4 |

The holdover at tt now comes mostly from the pump running down between the unanswered divided edge and the hold, -12.5 mV of vctrl, which at about 250 MHz/V is -0.31 %. With the new start, 40 ps steps gave 0.55 % at tt, and a start with every logic pin low left the ring 0.5 % slow and gave 0.78 %. The old bench's run folders were not kept, so its figures could not be broken down further.

**The refloss loop was released while the ring still settled.** Releasing the pump at the first reference edge left 61 ps of phase error at the stop at ff. Fix: a short held run places the releasing reference edge on a divided edge, and the pump is released at the third reference edge. The bench prints the phase error at the stop (10, 20 and 39 ps at tt, ss and ff in the development runs).

**One duty sample failed the bench's replay of its band search.** At ss, sample 11 stopped with "no trial of code 6 at vmid", because one of its voltage trials landed 56 uV from vmid and the replay took it for a band trial. Fix: the replay takes each code's first trial at vmid. A test holds that sample's log.

**Changing a bench's kit devices redraws every mismatch sample.** The kit draws mismatch device by device in netlist order, so driving the duty bench's static pins from ideal sources instead of kit buffers moved the tt range to 47.96 to 52.65 % (against 49.42 to 52.35 %). The change was dropped. Any bench that adds or removes kit devices draws new samples.

**Cutting the ring points moved the model's lock time.** Lock pairs placed from the bank fit, about 69 ring points at tt instead of 112, saved about 100 s of CPU time, but at ff the lock time moved from 6.81 to 6.17 us. The logic locked on band 21, which then had only a pair of points, and the model's ring table holds a band's frequency flat outside its measured points. The scheme was dropped, so every band on which the logic can land keeps points across the whole window.

**The compare bench's divider came up counting by 8.** In one development run the compare bench started its transistor loop at 0.86308 V instead of 0.8638 V, and the divider came up with its divided edges 7.66 to 7.95 ns apart with five high, so the step error read 712.6 %. The lock voltage is found by the secant search again, the bench fails when the held divider's edges are not 10 ns apart, and the same bench read 6.45 % (compare bench at tt, schematic with the extracted divider). The cause in the divider chain's start state was not found, and it stays in the open items.

**The vco bench ended on a jump between codes.** Each point's run length and step followed the period of the point before, so a code more than about 30 % slower or 10 % faster than the one before ended the bench with an error rather than a failing overlap. Fix: each point first runs a short probe of its own period at 50 steps a cycle of the ring it was sized for. On a copy with band bits 3 and 4 swapped on every stage, the ring fell from 1.054 GHz at code 7 to 0.794 GHz at code 8 and rose from 0.668 GHz at code 15 to 1.018 GHz at code 16, and the bench printed an overlap of -7.0 % (vco bench at tt, schematic).

**The fll bench read the ring's start drift as part of the step.** With one run a corner, the step of one correction missed the model's by 26.5 % at ss and 16.8 % at ff (development runs of `benches/fll.py`). The ring was still drifting from its start while the packet ran, by +0.39, +1.29 and -0.31 MHz at tt, ss and ff between the two windows, 9 to 62 % of the step, and the drift also followed the run's first nanoseconds (at ss a run that differed only in its stop time ran 0.5 MHz slower for 150 ns). Its source was not isolated; at ss the floor's filtered node nff moved about 0.3 mV over 450 ns. Fix: the bench runs the same deck a second time with no error loaded, checks that both runs agree before the packet, and subtracts that run's drift. The step then agreed with the model's within 2.6 % at every corner, at about 6.4 to 7 CPU-minutes a corner.

**CI stayed over its CPU budget after three rounds of cuts.** The first round started refloss and bypass at their lock point, let the duty runs go on from their last search trial, gave every vco point its own probe, and ran the model's noise transients with KLU (302 CPU-minutes at commit b3cfa3c, from about 450). The second tried three cuts that moved a figure and were dropped: ending the closed loop once its windows were full (spur 4 to 6 dB worse), a step margin of 1.05 in the loop (settling 50 ns later), and fewer ring points in the model (lock time at ff moved). The first and the last are noted above. The third found the band of the loop, refloss, bypass and duty benches by bracketing the target from the two codes either side of it instead of bit by bit (loop at tt 7 search trials to 5, 10.2 to 8.8 CPU-minutes alone, duty runs 27 % less), measured only the searched band in the compare bench (ring points 56 to 26 at tt, the bench 6 % less), and aimed the divider and band-bit faults at rows of one corner. Every row's figure stayed the same to the digits that the README gives. The clean-clone run of commit 30caf4e still took 414 CPU-minutes and 67 minutes on 8 cores, on a machine where a bench took 1.4 to 1.8 times its CPU time alone once every core was busy. The transistor transients of the loop, loop8, compare, refloss, bypass and model benches take 71 % of it, at the step and length that set their rows, so the budget stays open in `signoff/pending`.

## Model and noise estimate

**A fixed 1 uA nudge moved the filtered bias nets by volts.** The ring's sensitivity to its bias nets is found by nudging each net, and the 10 Mohm filter made a fixed current far too large. Fix: each nudge is given in volts and converted through the net's DC resistance.

**The model bench stopped at ff on a negative DC resistance.** A clean-clone sign-off run before this fix read the PMOS mirror net of the ring at ff as -711 ohm, and its noise step stopped, so phase margin, jitter and lock time had no ff figure. Cause: the deck kept each net's rest voltage in a shell variable, which holds six digits, about a microvolt, while the 1 nA probe moves a kilohm net by a few microvolts, so the rounding ruled the difference. The NMOS mirror net read 2269 ohm against 1946 ohm. Fix: the rest voltages stay vectors of the first operating point's plot, read at full precision; the same net now reads 3895 ohm, and the model bench at ff gives 60.7 deg, 2.12 ps and 6.17 us (model, from blocks simulated on the schematic, `signoff sim signoff/pll.toml model --corner ff`). The nudges' effect was always measured from the nets' own voltages in the transients, so only their sizes were off.

**The ring's impulse sensitivity showed a false nonlinearity of 8 to 19 %.** The period drifts by about 30 fs a cycle for tens of cycles after the start, and a straight-line fit of the edges before and after a kick read that drift as a phase step. Fix: each phase step is fitted as the jump between two arcs of one parabola.

**The noise rejection had poles.** The discrete loop gain is periodic in the reference frequency, so a rejection of 1/(1+G) put a false -540 dBc/Hz at 100 MHz in a test. Fix: the rejection is 1 - Gc/(1+G), with Gc the unsampled forward path, which equals 1/(1+G) far below the reference and returns to 1 at it. Noise folded in from the reference's multiples is left out.

**The pairs of ring points never closed on the lock voltage.** Rounding a side point to 1 mV put it 50.4 mV from the lock voltage, outside the 50 mV span, so the first tt run of the new ring characterisation asked for it again until it was stopped. Fix: 1 mV of slack on the span.

**The pump's DC sweep ran ten times as long under the sign-off.** It fell back on gmin stepping at every point in the sign-off's ngspice setting (51 s against 4 s). Fix: a slow transient ramp of vctrl.

**A probe run before every ring point near a lock voltage tripled the ring's cost.** The ring characterisation at ff took 996 s of CPU and came within a minute of the model bench's time-out. Fix: each point starts from the period that its band's measured curve predicts.

**The least margin fell under 55 deg at ff on the measured window.** With the window from the pump measurement (0.336 to 1.615 V at ff, against the typed 0.45 to 1.44 V) band 31 at N = 10 locked at 1.60 V, where the ring's gain is 79 MHz/V, and the model gave 53.1 deg (model bench at ff on the repaired ring, schematic, run `build/model-ff-final` of the model's branch). Trimming cannot help, because the trim only lowers the pump current. On the same parameters C1 at 1.25 times gave 57.8 deg at ff and 68.9 and 70.9 deg at tt and ss with the same crossover, the same trim table, and a model settling time 30 to 50 ns longer. Fix: C1 rose from 16 to 20 pF. The model bench at ff then gave 57.7 deg (`signoff sim signoff/pll.toml model --corner ff`, run `build/c1-model-ff`, schematic), the compare bench at tt 6.2 % (`build/c1-compare-tt`), and the loop at ss locked and settled in 385 ns (`build/c1-loop-ss`).

**The planted pump fault stopped the model bench instead of failing it.** In the clean-clone sign-off run of commit 1a8e10a the copy with the pump's input diode doubled stopped in the ring characterisation with "lock points still moving after 4 rounds", so the fault counted as not caught. At half the pump current the window reaches 1.59 V, and band 25's gain is nearly flat near its top, so each new pair of points moved its lock voltage by tens of millivolts (1.377, 1.450 and 1.449 V were asked for in turn). Fix: the characterisation gives its pairs eight rounds to close.
