# gasket-clock

gasket-clock is the transmit clock PLL for the SerDes lanes of a SKY130 chip. It multiplies a 100 MHz reference to 1.0 GHz (N = 10) or 0.8 GHz (N = 8) from 1.8 V ±5 % over -40 to 125 °C. It is designed at transistor level on the open sky130A PDK. The first divide-by-2 after the ring is a charge-steering latch pair, whose swing is set by a ratio of capacitors rather than by a static current. That divider is drawn, checked and extracted, and every transistor bench runs with its extraction. `doc/datasheet.md` describes the IP as you receive it.

```
 ref ──┬──────────────────────────────────────────────┐
       │                                              │ bypass
       ▼                                              ▼
     [pfd] ─up/down─► [charge_pump] ─vctrl─► [vco] ─clk─► [clock_mux] ─► [output_driver] ─► out (250 fF)
       ▲                  ▲  │ [loop_filter]            │
       │ fb (100 MHz)     │ [bias] ─────────────────────┤
       │                                                ▼
  [divider45] ◄─ 500 MHz ─ [steering_divider] ◄─ p/n ─ [phase_splitter]

 pll_control (SystemVerilog): sequencer, band search, lock detection, reference-loss monitor, registers
```

The loop is an integer-N charge-pump PLL. A tri-state PFD drives a current-steering pump whose dump node a replica amplifier holds at vctrl. A second-order RC filter (15 kΩ, 20 pF, 0.36 pF) sets a crossover near 4.2 MHz at the typical corner. The oscillator is a three-stage current-starved ring of low-threshold devices with a 5-bit MIM bank on each stage. Its starving current has two parts: a floor, mirrored from the bias through an RC filter whose pole lies near 200 kHz, and a V-to-I part that follows vctrl. The filter keeps the noise of the bias and its mirrors out of the ring's frequency above the pole, and a gate across its resistor settles it quickly while preset is high. The filtered nodes carry no clamp or other leakage path, so the floor that the band search counts is the floor on which the loop then runs, at every process, temperature and supply. The feedback path is a phase splitter, the charge-steering divide-by-2 and a static divide-by-4/5. A glitch-free mux selects the reference as a bypass clock, and a tapered inverter chain drives the 250 fF lane clock spine. The constant-gm bias starts from a copy of its own core current, so it reaches its working point at every corner from a slow supply ramp or from enable.

The logic in `rtl/` starts the loop, searches the band by counting divided clocks against the reference, declares lock, trims the pump per band, flags a lost reference, runs a frequency-locked fallback when the phase loop cannot lock, and holds the registers. Its guide is `rtl/README.md`. The model in `model/` predicts the loop's margin, bandwidth, jitter and lock time from block simulations at each corner.

## Results

Every figure here comes from `.ci/run` on a clean clone of commit b84eb55, whose `signoff run --release` ended SIGNOFF PASS for `signoff/pll.toml`, `signoff/steering_divider.toml` and `signoff/ring.toml`. Every row was met, and the planted faults of all three configurations were caught. The charge-steering divide-by-2 and the ring (its stages, bank, switches and tap buffers) are drawn and extracted for capacitance, and every bench that holds them simulates that extraction (source "extracted divider" and "extracted ring" below). The other blocks, the ring's bias among them, are schematics with junction areas and estimated wire loads. In brackets are the figures of the clean-clone run of commit 27cedcd, on the drawn ring before the duty repair (wider and LVT devices between the ring and the pin, `doc/failures.md`), where they differ. Rows marked model come from the phase-domain model, whose parameters the model bench measured on those netlists at the same corner. In the refloss and bypass rows the logic of `rtl/` runs inside ngspice through d_cosim on Icarus, around the transistor core. The duty and cp rows are judged over 20 mismatch samples that the sign-off command seeds. The corners are tt (1.8 V, 27 °C), ss (1.71 V, 125 °C, high R and C) and ff (1.89 V, -40 °C, low R and C).

The last five rows, the fallback's and the held pump's leakage, and the logic bench's row come from the clean-clone `.ci/run` of commit cd88517, which added the fallback and lengthened the preset pull-up's switch, and which ended SIGNOFF PASS for all three configurations with every row met and the five faults of `signoff/pll.toml` caught. In that run the other rows moved from the figures above by no more than this: phase margin 66.1, 70.4 and 69.7 deg, jitter 2.70, 2.61 and 2.83 ps, crossover 4.25 MHz, model against transistors 6.0, 5.2 and 4.9 %, reference spur at ff -57.4 dBc, power 3.72 mW, reference spur with N = 8 at tt -63.7 dBc, holdover at tt 0.35 %, shortest pulse 437.7 and 435.0 ps at tt and ss, and the flow's setup slack 0.152 ns on 2362 cells (1437 before the fallback's logic), against 0.164 ns. The larger switch adds about 2 fF to vctrl (C2 read 0.414 against 0.412 pF at tt), and the fallback's idle currents about 15 µW.

| figure | bench | source | limit | tt | ss | ff |
|---|---|---|---|---|---|---|
| loop locked from preset, reference 1.5 ns late | loop | schematic, extracted divider and ring | 1 | 1 | 1 | 1 |
| mean phase error over the last 20 reference cycles (ps) | loop | schematic, extracted divider and ring |  | 21.8 (26.2) | 10.5 (11.2) | 22.3 (32.9) |
| settling to ±50 ps (ns) | loop | schematic, extracted divider and ring |  | 485 (525) | 405 | 475 (555) |
| reference spur at 100 MHz offset (dBc) | loop | schematic, extracted divider and ring | -35 | -59.8 (-57.6) | -73.0 (-71.2) | -57.9 (-53.7) |
| power of the analog core (`pll_core`) in lock, `pll_control` not included (mW) | loop | schematic, extracted divider and ring | 6 at tt | 3.71 (3.59) | 3.40 (3.28) | 4.19 (4.04) |
| band and lock voltage found open loop | loop | schematic, extracted divider and ring |  | 9, 0.873 V | 2, 0.889 V | 18, 0.951 V |
| loop locked with N = 8 | loop8 | schematic, extracted divider and ring | 1 | 1 | 1 | 1 |
| mean phase error with N = 8 (ps) | loop8 | schematic, extracted divider and ring |  | 25.8 (25.9) | 14.3 (14.9) | 24.5 (24.7) |
| reference spur with N = 8 (dBc) | loop8 | schematic, extracted divider and ring | -35 | -63.4 (-62.1) | -66.3 (-65.7) | -60.6 (-58.9) |
| power of the analog core (`pll_core`) in lock with N = 8, `pll_control` not included (mW) | loop8 | schematic, extracted divider and ring |  | 3.31 (3.21) | 2.97 (2.87) | 3.74 (3.62) |
| lowest frequency of the bands (GHz) | vco | extracted ring, schematic bias | 0.75 | 0.512 | 0.395 | 0.643 (0.642) |
| highest frequency of the bands (GHz) | vco | extracted ring, schematic bias | 1.05 | 1.540 (1.538) | 1.163 (1.162) | 1.973 (1.971) |
| highest frequency, extracted ring's capacitance to the substrate × 1.3 and the bias's wire estimates × 2 (GHz) | vco_wires | extracted ring, schematic bias | 1.05 at ss |  | 1.125 (1.124) |  |
| smallest overlap of adjacent bands (%) | vco | extracted ring, schematic bias | 5 | 16.2 | 6.9 | 27.4 |
| Kvco near 1 GHz (MHz/V) | vco | extracted ring, schematic bias |  | 251 | 154 | 337 |
| drawn ring alone, highest band at the top of the window (GHz) | ring_top | extracted ring, schematic bias | 1.05 | 1.540 (1.538) | 1.163 (1.162) | 1.973 (1.971) |
| ring's frequency change from the search's floor to the settled floor, worst over -40 to 125 °C and 1.71 to 1.89 V (%) | floor | extracted ring, schematic bias | 1 | 0.341 | 0.302 (0.304) | 0.362 (0.363) |
| divider cases that miscount, of 10 | divider | schematic, extracted divider and ring | 0 | 0 | 0 | 0 |
| divider cases that miscount at -40 °C and 1.71 V, of 10 | divider | schematic, extracted divider and ring | 0 at ss |  | 0 |  |
| ring's top frequency, a divider case (GHz) | divider | schematic, extracted divider and ring |  | 1.570 (1.568) | 1.180 (1.178) | 2.029 (2.026) |
| drawn divider alone: cases that miscount, of 10 | divider_alone | extracted divider and ring | 0 | 0 | 0 | 0 |
| drawn divider's load nodes, lowest level at 0.5 GHz (V) | divider_alone | extracted divider and ring |  | 0.347 | 0.315 | 0.399 |
| least bias current after start-up, over its working point's | bias | extracted ring, schematic bias | 0.95 | 0.99999 | 0.99996 | 0.99998 |
| least phase margin, every lockable band, both ratios and both pump directions (deg) | model | model | 55 | 66.0 (65.6) | 70.5 (70.4) | 69.7 |
| crossover at 1.0 GHz (MHz) | model | model | 4 to 6 at tt | 4.25 (4.26) | 3.10 (3.05) | 4.77 (4.78) |
| rms jitter, 10 kHz to 40 MHz at 1.0 GHz (ps) | model | model | 12 (stretch 9) | 2.70 (2.69) | 2.61 | 2.83 (2.82) |
| lock time from reset, worse ratio (µs) | model | model | 10 | 5.61 (6.06) | 7.00 (6.17) | 6.81 (6.17) |
| model against transistors on a 1.2 ns phase step (%) | compare | model and schematic, extracted divider and ring | 20 | 5.9 (6.2) | 5.2 (4.9) | 4.9 (5.5) |
| last reference edge to ref_lost, worse of a rising and a falling last edge (periods) | refloss | schematic, extracted divider and ring, logic co-simulated | 4 | 3.56 | 3.54 | 3.58 (3.59) |
| output frequency change over a 50-period holdover (%) | refloss | schematic, extracted divider and ring, logic co-simulated | 2 | 0.35 | 0.02 | 0.76 |
| shortest output pulse when the mux switches (ps) | bypass | schematic, extracted divider and ring, logic co-simulated | 400 | 438.4 (419.3) | 435.3 (419.3) | 440.3 (418.5) |
| output duty cycle, 20 mismatch samples (%) | duty | extracted ring, schematic bias | 45 to 55 | 49.35 to 52.32 (49.6 to 55.4) | 47.96 to 51.11 (50.0 to 57.1) | 50.18 to 53.12 (50.1 to 55.1) |
| output duty cycle at -40 °C and 1.71 V, 20 mismatch samples (%) | duty | extracted ring, schematic bias | 45 to 55 at ss |  | 46.17 to 50.65 (46.2 to 54.4) |  |
| output duty cycle with the ring at 0.8 GHz, 20 mismatch samples (%) | duty8 | extracted ring, schematic bias | 45 to 55 | 49.86 to 52.69 (49.6 to 54.7) | 48.57 to 51.50 (49.9 to 56.0) | 50.73 to 53.57 (50.1 to 54.6) |
| pump up and down mismatch at mid-rail, 20 mismatch samples (%) | cp | schematic | 5 | 0.09 to 4.80 |  |  |
| failed cases of the logic bench, of 500 | logic | model plant | 0 | 0 |  |  |
| output bits unknown after reset | logic | Icarus | 0 | 0 |  |  |
| worst setup slack, slow and fast corners, 5 % derate (ns) | flow | routed sky130hd netlist | 0 | 0.164 |  |  |
| worst hold slack, slow and fast corners, 5 % derate (ns) | flow | routed sky130hd netlist | 0 | 0.070 |  |  |
| routing, open-net and antenna violations | flow | routed sky130hd netlist | 0 | 0 |  |  |
| worst frequency error over a 256-cycle window in the fallback, worse of N = 10 and 8 (%) | model | model with the logic | 0.39 | 0.235 | 0.204 | 0.252 |
| frequency error over 4096 cycles in the fallback, worse of N = 10 and 8 (%) | model | model with the logic | 0.1 | 0.006 | 0.068 | 0.001 |
| one fallback correction's frequency step on transistors against the model's (%) | fll | schematic, extracted divider and ring, logic co-simulated | 20 | 2.54 | 0.53 | 1.10 |
| leakage into vctrl with the pump held, at 125 °C and 1.71 or 1.89 V (nA) | cp | schematic | 17 at ff |  |  | 0.99 |

The bias and floor rows are the worst over -40, 27 and 125 °C and 1.71 and 1.89 V at each corner. The floor bench holds the ring at band 12 with vctrl at vdd/2, and its worst case at every corner is -40 °C and 1.89 V, where the settled state reads faster. The same bench at sf and fs gave at most 0.29 and 0.22 % (`make floor-process`), and on the ring before its repair it gave 9.1 % at ff, 125 °C and 1.71 V (`doc/failures.md`). The floor's settled state starts from its own operating point, so the bench's short run also carries the step that the running ring couples onto the filtered nodes. These three runs were made on the schematic ring with its wire estimates. Run for 2.5 µs, three time constants of the filter, the same state at ff read 0.156 % against the short run's 0.296 % (`make floor-long`, schematic). `make hold` ran the loop at ff, 125 °C and 1.71 V from the search's floor state for 2.9 µs (schematic, extracted divider, commit f5f8b20 with C1 at 16 pF): lock held for 2.5 µs after it settled in 395 ns, vctrl stayed at least 291.5 mV inside the window, and the filtered nodes moved by 0.04 and 0.41 mV.

The jitter is an estimate from simulated sensitivities and device noise, with the reference taken as noiseless. The table gives it by source at tt, in ps, from the model bench at tt (`signoff sim signoff/pll.toml model --corner tt`, model from blocks simulated on the schematic) at each step of this work. Reading the ring's white noise at its harmonics changed nothing of note. The discrete loop and the measured inputs took 0.19 ps off, and the floor filter's pole at 200 kHz instead of 11 kHz added 0.46 ps, nearly all of it from the bias generator and the ring's mirrors.

| source | commit f5bb166, CI | white noise at the harmonics, commit 803df09 | one discrete loop and measured inputs, commit e536213 | repaired floor, commit f23200a | this run, C1 at 20 pF |
|---|---|---|---|---|---|
| total | 2.29 | 2.30 | 2.11 | 2.56 | 2.65 |
| pump and amplifier | 1.81 | 1.81 | 1.67 | 1.66 | 1.64 |
| bias generator | 0.09 | 0.09 | 0.08 | 1.31 | 1.46 |
| ring's mirrors and V-to-I | 0.94 | 0.94 | 0.86 | 1.07 | 1.13 |
| ring's devices, thermal | 0.84 | 0.85 | 0.77 | 0.77 | 0.77 |
| ring's devices, flicker | 0.35 | 0.35 | 0.32 | 0.33 | 0.34 |
| filter resistor | 0.41 | 0.41 | 0.37 | 0.37 | 0.37 |
| headers and footers | 0.30 | 0.30 | 0.28 | 0.28 | 0.28 |

The model bench measured a pump of 69.6, 73.7 and 70.3 µA at trim code 0, R of 15.3, 18.2 and 12.9 kΩ, C1 of 20.0, 22.4 and 17.7 pF and C2 of 0.41, 0.45 and 0.38 pF at tt, ss and ff, with the pump and ring attached. The pump's window, in which every trim code's up and down currents stay within 5 % of their mid-rail values, is 0.28 to 1.48 V, 0.33 to 1.31 V and 0.34 to 1.62 V, and preset settles vctrl with a time constant of 25.3, 24.9 and 23.1 ns. On the drawn ring the least margin is set by band 21 at N = 8 locking at 1.45 V at tt, band 6 at N = 8 at 0.60 V at ss and band 23 at N = 8 at 0.64 V at ff. On the schematic ring it was set at ff by band 31 at N = 10 locking at 1.60 V, where the ring's gain falls to about a quarter of its gain at vdd/2, and with C1 at 16 pF that band kept 53.1 deg, so C1 is 20 pF. The pump trim table was generated again from the model bench on the drawn ring at the three corners (`make trim-table`), and moved bands 13 to 20 and 26 to 29 by one trim code.

The lock time moved by -0.46 to +0.83 µs with the duty repair. The model's logic declares lock on whole windows of 64 reference cycles (0.64 µs), so the figure moves in such steps, and the cause at each corner was not examined. The crossover at ss lies below the 4 MHz that the typical corner must meet, because the ring's Kvco is lower there. The margin and jitter rows bound it at ss. The ring's floor current carries about 80 % of its current at lock. The ring and its bias draw 1.33 mW at tt in the vco bench on the drawn ring (1.29 mW before the duty repair, whose tap buffer drives wider mux gates), above the 1.2 mW budgeted for them, because of the current that the slow corner needs for speed. That is 36 % of the analog core's 3.71 mW in lock, inside the 6 mW row. The duty repair's wider mux and driver stages added 0.12 mW to the core at tt. The loop8 bench runs the same closed loop with N = 8, a 0.7 µs allowance to settle and 30 reference cycles after it.

The loop settles more slowly at tt and ff than in the clean-clone run of commit f5bb166 (435 and 355 ns), with C1 and the floor filter both changed since, and at tt and ff its run ends in the tail of that settling. The model puts 30 to 50 ns of it on the larger C1, and the cause of the rest was not isolated. On the schematic ring the phase error at tt still fell from 30 to 22 ps over the last 20 reference cycles, so the mean phase error there is a residue of the step and not a static error, and the spur, taken over the last 30 cycles, read -57.8 dBc against -70.9 dBc before. With N = 8 the ff loop settled to 5.3 ps on the schematic ring, against -25.7 ps in the run of commit f5bb166, most of which was the loop following the old floor filter's slow relaxation. On the drawn ring it locks on band 29 and reads 24.5 ps, and the ff loop with N = 10 reads 22.3 ps and -57.9 dBc (32.9 ps and -53.7 dBc before the duty repair). They settle in 515 and 475 ns, and why their residue grew on the drawn ring was not examined.

The drawn divide-by-2 is 22.15 by 14.53 µm (321.8 µm²), and its extraction adds 44.3 fF of wiring. It passes the kit's KLayout deck and Magic's full rules with no error, and LVS matches its 42 transistors and 6 MIM capacitors. Its row `divider_alone` drives it from the drawn ring's extraction through the schematic phase splitter and loads it with the schematic divide-by-4/5, at the same frequencies as the divider bench and at the ring's own top frequency. Drawing it cost speed at ss (the highest working frequency fell from 2.4 to 1.8 GHz), and its first layout missed 1.6 GHz when slow and cold, so its set devices and sense inverters were widened; `doc/failures.md` gives both.

The ring's stages, bank, switches and tap buffers (the cell `ring`) are drawn as well, by `layout/ring.py`, and every bench of `signoff/pll.toml` that holds the ring simulates its extraction. Three stage columns stand at a 10 µm pitch in the order 1, 3, 2, each with its five bits stacked under it over bare field and each switch beside its own bit, and each ring node runs on a track of its own across all three columns. The drawn ring is 29.78 by 45.41 µm (1352.5 µm²), and its extraction adds 179.8 fF of wiring, 10.7 to 10.9 fF on each ring node against the 5.5 fF that the schematic's estimates gave. It passes the kit's KLayout deck and Magic's full rules with no error, and LVS matches its 63 devices. Neither deck measures how far nsdm and psdm reach beyond the diffusion and tap they dope (nsd.5a and psd.5a, 0.125 µm, butted junctions aside), and the sign-off's DRC, which runs both, passes the planted case below with no violation. So `tests/test_layout_implants.py` measures both rules with a KLayout script (`tests/implant_enclosure.py`) on the drawn ring and the drawn divider, and finds no violation in either. One stage column was drawn and extracted first, and three copies of its extraction ran the top band at ss at 1.181 GHz, 0.94 of the schematic with its estimates, so the ring was drawn whole without resizing (development run on the extracted column). Its own configuration, `signoff/ring.toml`, runs the extracted ring at code 0 at the high end of the tuning window, with the schematic ring_bias, vco level, bias and clock loads around it (row `ring_top`). Splitting the ring into its two cells changed no device, and the vco bench at tt gave the same figures to every printed digit before and after the split (schematic, development runs on the split's branch). The extracted ring costs the loop bench little: 150 ns of the closed loop at tt took 110 s of CPU with the extracted ring against 105 s with the schematic, run side by side.

In the refloss bench the loop starts at its lock point with the logic already tracking, and the reference stops seven periods after the pump's release, after a falling last edge in one run and after a rising one in another; the row takes the worse case. The holdover is taken against N times the reference. At tt most of it comes from the pump running down between the unanswered divided edge and the hold, which moves vctrl by about -12.5 mV (development run of the refloss bench, `doc/failures.md`).

In the bypass bench the shortest pulses come from the switches made with the ring's duty moved to about 55 % and 45 % (54.89 and 44.86 % at tt, 55.05 and 44.74 % at ss, 55.00 and 44.94 % at ff) by switched kit devices, whose widths were found again for the repaired tap buffer. The shortest pulses grew from about 419 ps to 435 to 440 ps with the repair, and which of its changes moved them was not examined. The stopped reference, the write of bypass with enable low and the disabled ring each hand over within their windows, and a disabled ring leaves the reference's 5 ns half periods at the output. Writes are 80 ns apart, the register transfer's round trip.

Over its 20 samples the pump's up and down currents at mid-rail lay between 65.8 and 73.6 µA and between 65.5 and 71.4 µA. At the ends of the tuning window, where the specification sets no row, the worst mismatch was 7.62 % at the low end (0.45 V) and 3.20 % at the high end (1.35 V).

The frequency-locked fallback has a pump current of its own, about 4.2 µA, so that one reference period of correction moves vctrl by about 2 mV instead of the 40 to 49 mV of the main pump. Its source is a copy of the pump's reference vbp and its sink a copy of ibias, each a fifth of the reference at L = 2 µm, and each is steered by a pair of 0.42/0.15 µm switches between vctrl and the dump node. Between packets both currents flow into the dump node, which the replica amplifier holds at vctrl, so the mirrors stay saturated and no charge is shared onto vctrl when a packet starts. While preset is high both stay on the dump node, so preset alone drives vctrl. In the fallback the logic holds the main pump with hold. The cp bench gives the charge of one 10 ns packet over 20 mismatch samples (runs `build/cp-after-tt`, `build/cp-after-ss` and `build/cp-after-ff`, schematic):

| corner | fll_up at 0.45 V (fC) | fll_up at vdd - 0.45 V (fC) | fll_down at 0.45 V (fC) | fll_down at vdd - 0.45 V (fC) |
|---|---|---|---|---|
| tt | 39.3 to 44.1 | 38.9 to 43.5 | 37.5 to 42.5 | 38.6 to 44.5 |
| ss | 41.7 to 45.7 | 41.2 to 45.0 | 40.8 to 45.1 | 41.6 to 46.9 |
| ff | 39.7 to 45.4 | 39.3 to 44.7 | 37.3 to 43.2 | 38.9 to 45.8 |

The fallback's devices stand after the pump's other devices in the netlist, so every mismatch sample draws the same values as before for those, and the cp bench's current and mismatch figures at tt and ss were unchanged to the printed digits (runs `build/cp-before` and `build/cp-before-ss` on commit f1ec57e against the runs above). The source keeps a drain-source voltage of 0.27, 0.33 and 0.23 V against a saturation voltage of 0.16, 0.19 and 0.14 V at the top of the window at tt, ss and ff, and the sink 0.27, 0.31 and 0.33 V against 0.12, 0.16 and 0.09 V at the bottom. One 10 ns packet into the loop filter moved vctrl by +2.06 mV (fll_up) and -2.05 mV (fll_down) once settled at tt, 42 fC into C1 and C2 (development run, schematic). During the packet vctrl rose by up to 54 mV across R, the dump node moved by 10 mV against the packet and then followed vctrl within 41 mV, and it was back within 5 mV of its offset 55 ns after the packet ended.

Each off fallback switch on vctrl leaks about 8 pA through its junction and under 2 pA through its channel at ff and 125 °C (development runs). With the main pump held and the fallback idle, the whole pump must leak less than 17 nA into vctrl at ff and 125 °C (row `pump_hold_leakage`, at 1.71 and 1.89 V). That is a quarter count of a 256-cycle window, 0.78 MHz at N = 8, which at ff's steepest lockable band (318 MHz/V) is 2.45 mV and over the 2.56 µs window into C1 + C2 (18.06 pF) is 17.3 nA. The preset pull-up's switch is 8/0.25 µm for that. At L = 0.15 µm it leaked 215 nA at 0.45 V, 84 nA at vdd/2 and 29 nA at 1.44 V (ff, 125 °C, 1.89 V), because outside preset it sees vdd on its far side, and 153, 70 and 30 nA at 1.71 V. The held pump now draws 0.21 to 0.99 nA out of vctrl there, mostly through the off preset follower, and at most 0.33 nA at tt and 0.11 nA at ss, both at 125 °C (runs `build/leak-ff-after`, `build/leak-tt-after` and `build/leak-ss-after` against `build/leak-*-before`, schematic). The row is judged on nominal devices, because 20 mismatch samples at ff, 125 °C and 1.89 V gave 0.78 to 1.45 nA (run `build/leak-ff125-samples`). The longer switch moved no figure of the cp bench's samples by more than 0.016 points of mismatch, against a sample sigma of 0.8 to 1.8 points. The model bench at tt read a preset time constant of 25.59 ns against 25.56 ns and a C2 1.8 fF larger, from the switch's drain (runs `build/model-leak-tt` and `build/model-tt`, schematic), and the preset deck alone gave 25.20 and 23.33 ns at ss and ff against 25.12 and 23.31 ns (development runs).

With the fallback's devices in the pump, the loop bench at tt locked on band 9 at 0.8725 V with a mean phase error of 21.6 ps, settling in 485 ns, a spur of -59.8 dBc and 3.72 mW (run `build/loop-after`, schematic with the extracted divider and ring), against 21.8 ps, 485 ns, -59.8 dBc and 3.71 mW in the CI run of commit b84eb55. The fallback's two idle currents account for about 15 µW.

The model bench measured the fallback's effective current, the charge of a packet train over its on-time, at the pump's window ends and at vdd/2 (runs `build/model-tt`, `build/model-ss` and `build/model-ff`, schematic). At vdd/2 it gave 4.19 µA up and 4.18 µA down at tt, 4.39 and 4.44 µA at ss and 4.28 and 4.25 µA at ff, and over the window it lay between 3.93 and 4.45 µA, the sink lowest at the window's bottom. The model's phase margin, crossover, jitter and lock time in those runs equal the CI run's figures above to the printed digits, and the preset time constant read 25.6, 25.1 and 23.3 ns against 25.3, 24.9 and 23.1 ns.

When the phase loop cannot lock, the logic holds the output frequency with a frequency-locked fallback instead. It follows a completed search in three cases: when the repeated search still fails to lock within four windows (with `cal_fail`), after the third loss of lock in a row, and whenever the FLL bit of CTRL is set. In the fallback the main pump is held and the PFD ignored. The logic counts divided clocks over windows of 256 reference cycles and answers each count error with a packet of the fallback current, whose length per count of error comes from a table per band and ratio (`rtl/fll_table.svh`, written by `model/fll_table.py` from the model bench's parameters at tt, ss and ff, `make fll-table`). The table keeps the ring's move per count of error between 0.3 and 0.9 of a count at every corner where the band locks, except band 21 at N = 8, whose gain spreads five times between tt and ff and is kept under 0.9 (0.17 to 0.85). Eight errors of one sign that do not fall to half step the band toward the target with a preset of vctrl, and at an end code the logic sets `cal_fail` and a new `out_of_range` bit instead. The reference-loss monitor arms once a count lies within 64 of 256, and `ref_lost` ends a packet at once. Each packet is counted in divided clocks, so it ends even when the reference stops. `rtl/README.md` gives the mode in full.

Around the model's loop, with the fallback currents that the model bench measured, the logic settles the fallback and then holds the ring within 0.25 % of its target over every 256-cycle window (the row allows one count, 0.39 %) and within 0.07 % over 4096 cycles (the row allows 0.1 %):

| corner | worst window, N = 10 / 8 (%) | mean over 4096 cycles, N = 10 / 8 (%) | entry to settling, N = 10 / 8 (µs) |
|---|---|---|---|
| tt | 0.235 / 0.004 | 0.034 / 0.004 | 5.44 / 11.06 |
| ss | 0.204 / 0.202 | 0.068 / 0.013 | 5.50 / 10.94 |
| ff | 0.252 / 0.182 | 0.000 / 0.001 | 2.69 / 5.39 |

These come from the model bench's runs on this branch (`signoff sim signoff/pll.toml model`, runs `build/model-tt`, `build/model-ss` and `build/model-ff`, model with the logic, parameters measured on the schematic with the extracted divider and ring). The fallback settles from its first zero count after its last count more than one away, because a count of one either side can leave the ring nearly two counts off. The plot shows the ring's error over every 256-cycle window from entry at each corner (`make fll-plot`, from the same runs' parameters).

![Frequency error in the fallback](doc/fll_error.png)

The duty rows' spread came from narrow standard nfets between the ring and the pin, whose threshold mismatch the kit scales far past 1/√(WL). Both tap inverters' nfets are LVT devices of the same size, which halves that mismatch without loading the ring nodes, the mux's gates on the ring path and the driver's first two stages are two to three times as wide, and the tap's second pfet re-centres the duty. Over 20 samples the sigma of the output's duty is 0.74, 0.86 and 0.70 points at tt, ss and ff, 1.11 cold and 0.68, 0.78 and 0.67 at 0.8 GHz, against 1.72 at ss and 1.86 cold before (this run, and a development run of the duty bench on commit 5942211, whose circuits are those of commit 27cedcd). The cold row's low end (46.17 %) and the 0.8 GHz row's high end at ff (53.57 %) are the nearest to their limits. With nominal devices at every crossing of -40, 27 and 125 °C and 1.71 and 1.89 V the duty lay between 48.45 and 52.00 % (development runs, extracted ring). `doc/failures.md` gives each step of the repair.

With the fallback, the logic's flow placed and routed 2362 cells (24,514 µm² of cells) on sky130hd in 9.7 minutes (1437 cells before). Its worst setup slack is at the slow corner and its worst hold slack at the fast one (0.152 and 0.071 ns, clean-clone run of commit cd88517), with fb timed at 3.5 ns, the fastest that the search can produce; `flow/README.md` gives its constraints.

The runs at the crossings of the specification's ranges (slow and cold, fast and hot at the low supply, and the passives against the transistors) are in `doc/crossings.md`, from `make crossings`, outside CI, on the schematic before the divider was drawn. They were not rerun on the repaired floor or on the 20 pF C1. The stretch row for jitter gates nothing. `signoff/pending` lists the divider start state that one development run of the compare bench met, the CI run's CPU time, which is still over its budget, and the findings of the review of the drawn ring that are not mended yet.

![Lock transient at tt](doc/lock_transient.png)

The plot shows vctrl and the reference-to-fb offset in the loop run at tt of the clean-clone sign-off run of commit 26b3e8d (schematic, extracted divider).

![Tuning curves at tt, ss and ff](doc/tuning_curves.png)

The tuning curves of every band are drawn from the vco bench at tt, ss and ff (`signoff sim signoff/pll.toml vco`, runs `build/vco-tt`, `build/vco-ss` and `build/vco-ff` on commit f5f8b20, schematic), with the 0.75 and 1.05 GHz limits dashed. The ring has not changed since, and the sign-off run of commit 26b3e8d gave the same band figures.

![Phase noise by source at 1.0 GHz, tt](doc/phase_noise.png)

Phase noise by source at 1.0 GHz comes from the model at tt, with the parameters of the model bench's run at tt in the clean-clone sign-off run of commit 26b3e8d. The bias and mirror path into the ring's current is drawn apart from the ring's own devices.

## Pins of the core

| pin | direction | function |
|---|---|---|
| ref | in | 100 MHz reference |
| enable | in | bias and ring on |
| reset_b | in | clears the mux's synchronisers, active low |
| preset | in | drives vctrl to vdd/2, and fast-settles the ring's floor filter |
| hold | in | steers both pump currents to the dump node |
| bypass | in | selects the reference at the output |
| five | in | divide by 5 (N = 10) when high, by 4 (N = 8) when low |
| band0 to band4 | in | oscillator band, band4 the most significant, a higher code runs slower |
| trim0, trim1 | in | lowers the pump current by 12.5 % an LSB |
| fll_up, fll_down | in | frequency-locked fallback: fll_up sources about 4.2 µA into vctrl and fll_down sinks it, both ignored while preset is high |
| ref_lost | in | clears the reference side of the mux at once |
| fb_o, up_o, down_o | out | divided clock and pump requests, buffered for the logic |
| out | out | the output clock |

Every block is a hand-written SPICE subcircuit in `circuits/`, with the reason for each size beside the device, junction areas on every transistor and an estimated wire capacitor (`cw*`) on every net, except the drawn divide-by-2 and ring, whose wiring comes from their extraction. `circuits/pll_core.spice` joins the blocks. The oscillator is two leaf cells joined by a level, so that a drawn ring can take the place of its schematic:

| cell | file | contents |
|---|---|---|
| ring | `circuits/ring.spice` | the three stages with their headers and footers, the band bank and its switches, the disable pull-downs, the tap buffer and the dummy buffers |
| ring_bias | `circuits/ring_bias.spice` | the enable and preset inverters, the floor current with its diodes and filters, the V-to-I, the vctrl mirrors and the disable clamps |
| vco | `circuits/vco.spice` | the level above them (instances xring_bias and xring), with the oscillator's ports |

The sign-off lists ring and ring_bias, because a listed parent hides its child's layout, and every bench adds the vco level to the netlist that it receives (`benches/environment.py`). A node inside the ring is probed as xvco.xring.o1, one inside the bias as xvco.xring_bias.pf, and the nets between the two cells (pff, nff, pb, nb and en_b) as xvco.pff. The ring's wiring comes from its extraction, and the estimates of the bias's own nets stand in `circuits/ring_bias.spice`. Sizes come from the gm/ID and delay tables in `benches/char/tables/`, which `make tables` writes.

## Running it

You need ngspice, Icarus Verilog, Magic, Netgen, KLayout, Yosys, OpenROAD with the OpenROAD flow scripts under `FLOW_HOME`, the sky130A PDK under `PDK_ROOT`, Python 3 with venv, and the sign-off command `signoff`, which is a tool that the project needs and does not contain. The Makefile makes its own virtual environment in `.venv` from `requirements.txt` (NumPy, SciPy, Matplotlib, pytest, cocotb and gdstk).

```
make loop     # the transistor loop at the typical corner, printing its figures
make model    # every block measured at the typical corner, then the model
make logic    # the logic's self-checking bench and reset test
make layout   # the drawn divide-by-2's and ring's GDS, from layout/steering_divider.py and layout/ring.py
make check    # the tests: pytest, the layout, then signoff run --release on each configuration in signoff/
```

`make check` is the test command that CI runs. It runs `signoff run` on `signoff/pll.toml`, `signoff/steering_divider.toml` and `signoff/ring.toml`, and holds them to the release bars once no sign-off item stands open in `signoff/pending`, which CI prints. Its last line is the verdict of `signoff run`, and only SIGNOFF PASS is signed off. Other targets are `make layout-plot` (the pictures of the drawn divider and ring), `make ring-top` (the drawn ring's fastest band at ss), `make divider-alone` (the drawn divider's own bench at tt), `make divider-sweep` (the drawn divider's and the schematic's highest working frequency at ss, outside CI), `make flow` (the logic's OpenROAD flow), `make vco`, `make vco-wires` (the ring at ss with its extracted capacitance to the substrate scaled by 1.3 and its bias's wire estimates doubled), `make divider`, `make bias`, `make floor` (the floor bench at tt), `make floor-process` (the floor bench at sf and fs, outside CI), `make floor-long` (the floor's settled state run for three filter time constants at ff, outside CI), `make hold` (the loop at ff, 125 °C and 1.71 V from the search's floor state for three filter time constants, outside CI), `make loop8` (the loop with N = 8), `make compare`, `make crossings` (each block's shortest bench and the model at the crossings of the specification's ranges, outside CI, which writes `doc/crossings.md`), `make trim-table` (the pump trim table from model runs at the three corners), `make tables`, `make plot-runs` and `make plots`.

## CI time

Every bench prints its CPU time as its last line (`cpu_minutes`), and `.ci/run` ends with a table of the sign-off's CPU time by bench, read from the run folders by `benches/cpu_table.py`, which fails if a run's time cannot be read. The clean-clone `.ci/run` of commit cd88517, alone on an idle machine with 8 cores, took 424 CPU-minutes (418 in the sign-off's runs) and 65 minutes, and the table below is from that run. That is over the 240 CPU-minutes and 40 minutes that a 2-core CI machine would need, and it stands in `signoff/pending`. The fallback's own runs took about 37 CPU-minutes against that run's: the fll bench 21.8, its fault 8.5, the logic bench 3.4 more for its 237 new cases, the search-slip fault's logic bench 1.5 more and the cp bench 1.6 more. The total grew by 16, because the compare, loop and loop8 benches took 20 to 27 % less CPU time than in that run and the bypass bench 22 % more, with the same figures, as a run's CPU time depends on what shares the machine. Without the search's band judged at entry in `fll_sweep`, the search-slip fault ran past its 25 minutes (`doc/failures.md`). The run of commit b84eb55, before the fallback, took 402 CPU-minutes in the sign-off's runs and 62 minutes, and that of commit 30caf4e, on the schematic ring, 409.

| bench | runs | CPU minutes | longest run |
|---|---|---|---|
| bypass | 3 | 62.5 | 22.2 |
| compare | 3 | 43.2 | 15.2 |
| loop | 3 | 39.5 | 13.9 |
| model | 3 | 39.3 | 16.9 |
| loop8 | 3 | 34.4 | 13.3 |
| refloss | 3 | 31.2 | 11.9 |
| duty | 80 | 25.9 | 0.5 |
| fll | 3 | 21.8 | 7.4 |
| duty8 | 60 | 17.3 | 0.4 |
| vco | 3 | 14.1 | 5.2 |
| divider_alone | 3 | 10.2 | 3.6 |
| divider | 4 | 9.8 | 2.6 |
| flow | 1 | 9.6 | 9.6 |
| floor | 18 | 8.9 | 0.5 |
| logic | 1 | 7.3 | 7.3 |
| vco_wires | 1 | 3.8 | 3.8 |
| bias | 18 | 2.6 | 0.2 |
| cp | 22 | 1.9 | 0.1 |
| ring_top | 3 | 0.4 | 0.2 |
| faults: pump, fallback sign, logic, band bits, divider, node plate | 8 | 34.6 | 12.5 |
| total | 243 | 418.3 | 22.2 |

With the drawn ring in every bench that holds it, the clean-clone `.ci/run` of commit 4bd76b3 took 453 CPU-minutes in the sign-off's runs and 79 minutes, of which the last 15 shared the machine with the next CI run. That of commit 27cedcd took 482 in the sign-off's runs and 78 minutes, its first 12 shared with the tail of the 4bd76b3 run. The duty repair changed the duty benches' CPU time little: 20 samples at ss and 20 cold took 17.0 CPU-minutes before and 14.5 to 17.7 after, in development runs on 8 busy cores. Its largest benches were bypass 76.6 (27.5 in its longest run), compare 53.0, loop 48.4, model 44.2, loop8 41.2, refloss 37.2, duty 28.4 and duty8 20.3 CPU-minutes, and the faults 29.9 with the drawn ring's own bench and fault under 1. Measured side by side on one machine, 150 ns of the loop bench's closed run at tt took 110 s of CPU with the extracted ring against 105 s with the schematic, so the extraction itself costs about 5 %. The bypass bench rose from 57.1 to 76.6 CPU-minutes, more than that, and its cause was not examined.

A run's CPU time depends on how loaded the machine is. On the machine of this run the same bench took about 1.4 to 1.8 times as much CPU time with all 8 cores busy as alone: the vco bench at tt took 3.7 CPU-minutes alone and 5.0 in CI, the loop bench at tt 8.8 and 17.9, and the compare bench at tt 9.6 and 19.4. The run of commit b3cfa3c, on another machine with the same 8 cores busy, took 302 CPU-minutes and 48 minutes, with the loop bench at 10.6 CPU-minutes a corner before its band search was cut. Measured alone, the cuts since then saved 14 % of the loop bench (10.2 to 8.8 CPU-minutes at tt), 6 % of the compare bench, 27 % of each duty run, and two of the four faults now rerun their bench at one corner instead of three.

Each bench's time-out (`minutes` in `signoff/pll.toml` and `signoff/steering_divider.toml`) is at least three times the longest wall time of its runs in the clean-clone `.ci/run` of commit 399bc8d, in which the three configurations shared 8 busy cores. That run took at least 607.5 CPU-minutes in the sign-off and 93 minutes, while the clean-clone run of commit 26af20f on the same machine took 438.8 CPU-minutes and 66 minutes, so a whole run's cost can vary by that much from one run to the next. In the run of 399bc8d the longest runs were bypass 34.4, loop 27.4, compare 25.8, model 25.3, loop8 23.5 and refloss 17.0 minutes of wall time, and the vco and divider_alone benches at ff ran past their old time-outs of 10 and 8 minutes, so that run failed. In the run of 26af20f the longest were bypass 22.4, model 18.7, compare 18.3 and loop 18.1 minutes. No run confined to two cores has been made, so these time-outs are not known to hold on such a machine.

The long transistor runs set the total. The loop benches run about 1 µs of the whole core at 65 steps a target cycle, the bypass bench 1.9 µs at 50 steps a ring cycle, each at about 8 ms of CPU time a step when run alone, and the compare bench's phase-step run takes about 80 % of that bench's time. Cuts that moved a figure were dropped (`doc/failures.md`).

## Benches

| bench | what it runs |
|---|---|
| loop, loop8 | The whole core on transistors with N = 10 or 8. It finds the band that the logic's search keeps, open loop with the pump held, from the two codes either side of the target (a straight line of period against code places each count, and codes out of order fail the run), then the lock voltage by secant steps, presets them, starts with the reference 1.5 ns late and runs until the error has settled and for 30 more reference cycles, at 65 steps a cycle of the target frequency with trap. Every run fails on ngspice's abort messages and on data that end before its stop time. It prints locked, phase_error_ps, settle_ns, spur_dbc and power_mw, with vctrl_headroom_mv (the least distance of vctrl from the window's edges once settled) and the drift of the floor's filtered nodes. `make hold` starts it with preset high, as the band search leaves the floor. |
| vco, vco_wires | bias, ring and ring_bias with their real loads, every band at both ends of the pump's compliance window; each point first probes its own period, so a bank out of order prints its overlap; vco_wires scales the extracted ring's capacitance to the substrate by 1.3, a margin for what the extraction leaves out, and doubles every wire estimate of the schematic ring_bias |
| floor | bias, ring and ring_bias with their real loads at band 12 and vctrl at vdd/2, once with preset high, which holds the floor filters at their diodes as during the band search, and once from the floor's own operating point with preset low, each for 30 ring cycles after 5. It prints shift_pct, the change of the ring's frequency between the two, at -40, 27 and 125 °C and 1.71 and 1.89 V |
| divider | bias, ring, ring_bias, phase_splitter, steering_divider and divider45 at 0.5, 0.8, 1.05 and 1.6 GHz and at the ring's own top frequency (code 0, vctrl at vdd), with both values of five, requiring exact counts |
| divider_alone | the same cases with the extracted steering_divider alone (`signoff/steering_divider.toml`), driven by the drawn ring's extraction, its other neighbours taken as schematics from `circuits/`; it also prints the lowest level of the load nodes |
| ring_top | the extracted ring alone (`signoff/ring.toml`), with ring_bias, the vco level, bias, phase_splitter and clock_mux taken as schematics from `circuits/`, at code 0 and the high end of the window only (`benches/vco.py --alone --top`); it prints f_top_ghz |
| flow | the stock OpenROAD flow of `pll_control` on sky130hd (`flow/run.py`), printing the worst setup and hold slack over the slow and fast corners with a 5 % derate, and the routing, open-net and antenna violations |
| bias | bias with the charge pump and ring as loads, after a 10 µs supply ramp and after enable, against its working point, at -40, 27 and 125 °C and 1.71 and 1.89 V at each corner |
| model | every block measured at the corner (ring bands and the ring 50 mV either side of every lock voltage, the pump's up and down currents at each trim code over vctrl and at every lock voltage, the window they set, the fallback pump's effective current from the cp bench's packet trains at the window's ends and at vdd/2, the preset time constant, R, C1 and C2 with the pump and ring attached, the PFD's reset pulse, the divider's delay, and the noise of each source), then the model's phase margin, bandwidth, jitter and lock time |
| compare | the model bench's measurements for N = 10, with the ring taken to every voltage only on the codes that the search visits and paired only about the searched band's lock voltage, and the pump at that lock voltage alone, then the transistor loop from its own preset with reference phase steps of +1.2 and -1.2 ns 40 reference cycles apart, against the model's response |
| logic | the cocotb bench around the behavioural loop and the reset test, in Icarus |
| fll | the same co-simulated core with the logic started in the fallback at the end of a window on the band that the search keeps, vctrl at vdd/2 and a count error loaded (the error that band reads at vdd/2, held to three counts, or two when it reads none). It measures Kvco at that point open loop, C1 + C2 and the fallback current on the same netlist, runs the packet that the logic's table gives, and runs the same deck again with no error loaded, whose ring drift it subtracts. It prints the ring's frequency step over the packet against the model's, Kvco times the packet's charge over C1 + C2, as step_error_pct |
| refloss | the transistor core with the logic co-simulated through d_cosim on Icarus, found open loop at its band and lock voltage, then started at that lock point with the logic already tracking, the pump released on a divided edge; seven reference periods later the reference stops, after a falling edge in one run and after a rising edge in another, at 20 ps steps. Each run must end with the logic's finish signal high. It prints flag_periods (last reference edge to ref_lost, in reference periods) and drift_pct (the output's mean frequency over the last 10 periods of a 50-period holdover window after the flag, against N times the reference) |
| bypass | the same co-simulated core, started at its lock point with enable, hold, preset and band held by the bench until the logic drives the same levels, switched from ring to reference and back at several ring phases over a reference period, with the ring's duty moved to about 45 % and 55 % by switched kit devices, and then with the reference stopped, with one write of bypass with enable low, and with the ring disabled, at 19.9 ps steps. It prints min_pulse_ps, the shortest pulse at the output from each write to 20 ns after it settles, with edges at 20 and 80 % of the supply, so a pulse ends only when the output reaches the other level |
| duty, duty8 | ring, ring_bias, clock_mux and output_driver at the sample's own lock band and voltage, untrimmed, with the driver at its 250 fF load, one mismatch sample a run. It finds the band that the logic's search keeps from the two codes either side of the target, as the loop bench does, and its search trials are read once the ring has settled, the last trial goes on as the duty run, and that run's own frequency must lie within 2 % of the target (1.0 GHz, or 0.8 GHz for duty8, `--target-ghz 0.8`). It prints duty_pct at the output over one reference period of ring cycles |
| cp | bias and charge_pump with vctrl held at mid-rail and at both ends of the tuning window, up and down currents measured apart, one mismatch sample a run. It prints mismatch_pct at mid-rail and the currents. With the main pump held it then drives trains of eight 10 ns packets, 10 ns apart, on fll_up and on fll_down through kit buffers, with vctrl at each end of the window, and prints the charge per packet (fll_charge_up_low_fc, fll_charge_up_high_fc, fll_charge_down_low_fc and fll_charge_down_high_fc), integrated from the current of the source that holds vctrl with the idle current subtracted. Last, with the main pump still held and the fallback idle, one operating point at each level gives the net current into vctrl (hold_leak_low_na, hold_leak_mid_na, hold_leak_high_na and their largest magnitude, hold_leak_na). An operating point that ngspice reaches only through its transient fallback fails the run |

The loop is locked when, over the last 20 reference cycles, every reference-to-fb edge offset lies within ±50 ps and their spread is under 20 ps. The spur is taken from an FFT of the output over the last 30 reference cycles, and the power is the average over the same cycles of the core's own supply, which includes the output driver's 250 fF spine. The kit buffers that drive the core's pins and the inverters that load its logic outputs run from a separate bench supply, and `pll_control` is not in the deck. `benches/behavioural.spice` holds bench-only behavioural models of every block, which `benches/loop.py --behavioural NAMES` swaps in. They were used to close the loop first.

## Planted faults

Each fault is a slip that a designer could make, kept as a patch in `tests/cases/` whose first lines say that it is a deliberate test bug. The sign-off command applies it to a copy of the project and requires that an item which passes without it fails with it.

| fault | slip | caught by |
|---|---|---|
| `pump_input_diode_doubled` | the pump's input diode drawn at 40 um, the width of the reference beside it, so every mirror from ibias runs at half its ratio | row `loop_bandwidth` of the model |
| `divider_inputs_swapped` | q2 and q3 exchanged at the divide-by-4/5's first gate, which then divides by 6 with five low | row `divider_counts_typical` |
| `search_keeps_slow_bit` | the band search keeps a bit while the ring is too slow | row `logic_bench` |
| `fll_correction_sign_swapped` | the fallback's packet timer drives the current out of vctrl when the ring is too slow and into it when it is too fast | row `logic_bench` |
| `band_bits_swapped` | band bits 3 and 4 exchanged at the bank switches of every ring stage, in the schematic and in the drawing alike, so LVS still matches | row `band_overlap_typical` |
| `load_capacitor_doubled` | the drawn divider's load capacitor on ma drawn at 1.41 x 1.41 um | LVS of `steering_divider` |
| `node_plate` | a 20 x 20 um met2 plate on the drawn ring's node o1, over a met1 plate tied to vss, which LVS passes | row `ring_top` |

One more patch, `tests/cases/fault_layout_tap_enclosure.patch`, draws the ring's rail taps 0.1 µm inside their implant. `tests/test_layout_implants.py` applies it, not the sign-off command, and its implant check must find nsd.5a and psd.5a violations in the result (it finds 6 of each).

## The model

The model takes every figure from the model bench's block simulations at the corner in hand. Its loop is discrete. At each reference edge the pump's charge lands on the filter as an impulse, and between edges the filter and the ring run freely, with the ring's phase read one divider delay before the next edge. The loop gain G(e^jωT) of that one model gives the margin and crossover, the noise rejection of every source and the step response that the compare bench holds to the transistors. The phase margin is the least over every band in which either mode can lock within the pump's measured window, over both pump directions, each with the current measured at that band's lock voltage and trim code and the ring's gain measured 50 mV either side of it. The window is the widest span around vdd/2 in which every trim code's up and down currents stay within 5 % of their mid-rail values. The trim table in `rtl/pump_trim.svh` is written by `model/trim_table.py` from model runs at the three corners, and it trims the pump on the bands where the loop gain is highest.

Jitter is an estimate from simulated sensitivities and device noise, since ngspice has no periodic noise analysis and its devices are silent in transient. The ring's own noise comes from its impulse sensitivity (30 charge kicks in one transient at 200 steps a cycle) and from `.noise` at 30 frozen points of its cycle, thermal and flicker apart. The white noise is read at the ring's frequency and its harmonics up to 15 f0, each weighted by the impulse sensitivity's Fourier coefficient, because that is where it folds into phase noise. Every device that sets the ring's current, from the bias to the headers, enters through the ring's measured sensitivity to its bias nets. The characterisation finds those devices in the netlist with ring and ring_bias opened into one cell, so a drawn ring, whose devices carry the extractor's names, is traced in the same way. The pump's noise comes from `.noise` at the lock voltage, weighted by the share of the cycle in which it reaches vctrl, and the filter resistor's from `.noise` of the filter. The reference is taken as noiseless. Lock time runs the SystemVerilog logic from reset around a behavioural loop (`model/plant.py`) built from the same figures, with the preset time constant that the model bench measured, through cocotb on Icarus, and takes the worse of the two ratios.

## Documents

- `rtl/README.md` is the logic's guide, with its registers, operation and bench cases.
- `doc/datasheet.md` describes the IP as you receive it, with its pins, registers and figures.
- `flow/README.md` gives the logic's flow, its clocks, exceptions and corners.
- `doc/design_review.rst` keeps the review of the plan and of the first loop, with the test or run that covers each fault.
- `doc/failures.md` records each design failure with its cause and fix.
- `doc/crossings.md` holds the table of the runs at the crossings of the ranges, which `make crossings` writes.
- `crossings/crossings.toml` is the sign-off command's configuration of those crossings, and `benches/cosim/` holds the logic's wrapper for co-simulation in the refloss and bypass benches.
- `doc/lock_transient.png`, `doc/tuning_curves.png` and `doc/phase_noise.png` are drawn by `make plots` from the runs that `make plot-runs` leaves.
- `doc/fll_error.png` is drawn by `make fll-plot` from the parameters of the model runs that `make fll-table` leaves.
- `doc/steering_divider.png` and `doc/ring.png` are drawn by `make layout-plot` (`layout/plot.py` in KLayout) from the GDS that `make layout` builds.
