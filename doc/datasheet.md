# gasket-clock datasheet

gasket-clock is a transmit clock PLL for the SerDes lanes of a SKY130 chip. It multiplies a 100 MHz reference by 10 to 1.0 GHz, or by 8 to 0.8 GHz, and drives a 250 fF lane clock spine. A glitch-free mux can put the reference itself on the output, and a monitor flags a lost reference within four reference periods while the ring keeps its frequency. The analog core (`pll_core`) is designed at transistor level on the sky130A PDK, and the control logic (`pll_control`) is synthesisable SystemVerilog.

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

## Operating conditions

| parameter | value |
|---|---|
| supply (vdd) | 1.71 to 1.89 V |
| junction temperature | -40 to 125 °C |
| reference (ref) | 100 MHz, full-swing CMOS |
| register clock (pclk) | 50 MHz |
| output load | 250 fF |
| output frequency | 1.0 GHz (N = 10) or 0.8 GHz (N = 8) |

## What you receive

| part | form | state |
|---|---|---|
| analog core (`circuits/pll_core.spice` and one file a block, the ring oscillator as the cells ring and ring_bias under `circuits/vco.spice`) | hand-written SPICE on sky130A devices | schematic with junction areas and estimated wire loads, except the divide-by-2 and the ring |
| charge-steering divide-by-2 | `layout/steering_divider.py`, a gdstk script that writes the GDS | drawn, DRC-clean in KLayout and Magic and in the project's implant enclosure check, LVS-matched, extracted for capacitance |
| ring (stages, band bank, switches and tap buffers) | `layout/ring.py`, a gdstk script that writes the GDS | drawn, DRC-clean in KLayout and Magic and in the project's implant enclosure check, LVS-matched, extracted for capacitance |
| control logic (`rtl/`) | SystemVerilog | placed and routed on sky130hd by the stock OpenROAD flow (`flow/`) |
| model (`model/`) | Python with NumPy and SciPy | takes its parameters from block simulations at each corner |

The GDS of the divider and the ring is built from their scripts (`make layout`) and is never shipped as a file. The rest of the core is not drawn, so its figures below come from schematics with estimated wire loads.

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
| vdd, vss | supply | 1.8 V and ground |

Every control input is a full-swing 1.8 V CMOS level. Connect `pll_control`'s outputs of the same names to the core, its `fb_clk`, `up` and `down` to `fb_o`, `up_o` and `down_o`, and its `rst_n` to the core's `reset_b`.

## Pins of the logic

| port | direction | function |
|---|---|---|
| `ref_clk` | in | 100 MHz reference |
| `fb_clk` | in | divided clock (the core's `fb_o`) |
| `up`, `down` | in | pump requests (the core's `up_o`, `down_o`) |
| `pclk`, `psel`, `penable`, `pwrite`, `paddr[3:0]`, `pwdata[7:0]` | in | APB3 register port |
| `rst_n` | in | asynchronous reset, active low |
| `prdata[7:0]`, `pready` | out | APB3 read data, and ready (always high) |
| `band[4:0]`, `five`, `hold`, `preset`, `bypass`, `enable`, `trim[1:0]`, `fll_up`, `fll_down` | out | controls of the core |
| `ref_lost` | out | reference lost, straight from its fb-domain flop |
| `locked`, `cal_fail` | out | lock declared, and calibration failed |

## Registers

| address | name | bits | reset |
|---|---|---|---|
| 0x0 | CTRL | 0 enable, 1 five, 2 bypass, 3 restart (write only, reads 0), 4 FLL (forces the fallback) | 0x03 |
| 0x1 | BAND | 4:0 band value, 7 override enable | 0x00 |
| 0x2 | LOCK | 1:0 lock window (0: 64, 1: 32, 2: 16 reference cycles, 3: 64), 2 trim override enable, 4:3 trim value | 0x00 |
| 0x3 | STATUS | 0 locked, 1 ref_lost, 2 cal_fail, 3 searching, 4 fll_active, 5 out_of_range (read only) | |
| 0x4 | CODE | 4:0 band in use (read only) | 0x00 |

The register block answers from the third `pclk` edge after reset is released. The registers reach the reference domain by request and acknowledge, so every write takes effect, even one made while the reference is stopped, and a write reaches the core's pins about 75 ns after its access phase. `rtl/README.md` gives the logic's operation in full.

## Operation

After reset the logic enables the bias and ring, holds vctrl at vdd/2 and waits 32 reference cycles. It then searches the 32 bands by counting divided clocks against the reference, one bit at a time from the top, and compares the final code with its slower neighbour. It releases the pump and declares lock after two windows in a row whose count is right and in which no pump request was high at a falling edge of fb. The pump current follows the band through a trim table. A write of five (N = 8 or 10) or of restart starts a new search, and aborts one that is running.

Once locked, the reference-loss monitor counts divided clocks between reference edges. One unanswered divided edge holds the pump, about 1.5 reference periods after the last reference edge, and a second raises `ref_lost`, about 3.5 periods after it. The ring then keeps its frequency while the reference is gone, and the loop searches again when it returns.

Writing bypass moves the output to the reference on reference edges through the glitch-free mux, and writing it back moves the output to the ring. Either switch can be made while the side being left has stopped. With BAND's override bit set, the search is skipped and the loop locks on the written band.

If the search ends at an end code and the loop cannot lock within four windows, or a repeated search fails in the same way, `cal_fail` is set and the frequency-locked fallback takes over.

In the fallback the logic holds the main pump and ignores the PFD. It counts divided clocks over 256 reference cycles and answers each count error with a packet of a separate pump current of about 4 µA, into vctrl (`fll_up`) when the ring is too slow and out of it (`fll_down`) when it is too fast. The packet lasts a whole number of divided clocks per count of error, from a table per band and ratio that keeps the gain per window between 0.3 and 0.9 at every corner. When eight corrections in a row keep one sign without the error falling to half, the fallback steps one band toward the target and presets vctrl. At an end code with no code left it sets `cal_fail` and `out_of_range` and keeps correcting. The fallback is also entered after the search that follows the third loss of lock in a row, and after every search while FLL is set, or at once when FLL is written in lock. A restart, a write of FLL = 0, a change of five, a lost reference or a low enable returns to the phase loop through a new search. With BAND's override set, FLL has no effect. Once a count lies within 64 of 256, the reference-loss monitor is armed in the fallback too, and `ref_lost` ends a packet at once. STATUS reads `fll_active` throughout.

## Performance

The figures below come from `.ci/run` on a clean clone of commit b84eb55, in which every row of the specification was met. The fallback's rows and the held pump's leakage come from the clean-clone run of commit cd88517, which added the fallback, and in which every row was met as well. They are the worst over the corners tt (1.8 V, 27 °C), ss (1.71 V, 125 °C, high R and C) and ff (1.89 V, -40 °C, low R and C) unless a corner is named. The source says whether a figure comes from the model, from schematics (with the drawn divide-by-2 and ring extracted where the bench holds them) or from the routed logic. The README gives every corner's value.

| parameter | limit | worst | corner | source |
|---|---|---|---|---|
| lowest band frequency | at most 0.75 GHz | 0.643 GHz | ff | extracted ring, schematic bias |
| highest band frequency | at least 1.05 GHz | 1.163 GHz | ss | extracted ring, schematic bias |
| overlap of adjacent bands | at least 5 % | 6.9 % | ss | extracted ring, schematic bias |
| ring's frequency from the band search's floor to the settled floor, -40 to 125 °C, 1.71 to 1.89 V | at most 1 % | 0.36 % | ff, -40 °C, 1.89 V | extracted ring, schematic bias |
| phase margin, every band, both ratios and both pump directions | at least 55° | 66.0° | tt | model |
| loop bandwidth at 1.0 GHz | 4 to 6 MHz at tt | 4.25 MHz | tt | model |
| rms jitter, 10 kHz to 40 MHz, at 1.0 GHz | at most 12 ps (9 ps stretch) | 2.83 ps | ff | model, from simulated device noise |
| lock from reset, band search included | at most 10 µs | 7.00 µs | ss | model with the logic |
| reference spur at 100 MHz offset | at most -35 dBc | -57.9 dBc | ff | schematic, extracted divider and ring |
| power of the analog core (`pll_core`) in lock at 1.0 GHz, driving the 250 fF spine, `pll_control` not included | at most 6 mW at tt | 3.71 mW | tt | schematic, extracted divider and ring |
| lock on transistors, N = 10 and N = 8 | locked | locked | every corner | schematic, extracted divider and ring |
| last reference edge to ref_lost | at most 4 periods | 3.58 periods | ff | schematic, extracted divider and ring, logic co-simulated |
| output frequency change over a 50-period holdover | at most 2 % | 0.76 % | ff | schematic, extracted divider and ring, logic co-simulated |
| shortest output pulse when the mux switches | at least 400 ps | 435.3 ps | ss | schematic, extracted divider and ring, logic co-simulated |
| output duty cycle, 20 mismatch samples, untrimmed | 45 to 55 % | 46.17 to 53.12 % | ss at -40 °C, 1.71 V, and ff | extracted ring, schematic bias |
| pump up and down mismatch at mid-rail, 20 samples | at most 5 % | 4.80 % | tt | schematic |
| model against transistors on a 1.2 ns phase step | at most 20 % | 5.9 % | tt | model and schematic, extracted divider and ring |
| frequency error over any 256-cycle window in the fallback, after settling | at most 0.39 % | 0.252 % | ff | model with the logic |
| frequency error over 4096 cycles in the fallback | at most 0.1 % | 0.068 % | ss | model with the logic |
| one fallback correction on transistors against the model | at most 20 % | 2.5 % | tt | schematic, extracted divider and ring, logic co-simulated |
| leakage into vctrl with the pump held, 125 °C, 1.71 and 1.89 V | at most 17 nA | 0.99 nA | ff | schematic |

With N = 8 the spur is at most -60.6 dBc and the duty cycle lies between 48.57 and 53.57 %. The duty's spread over mismatch is held down by LVT nfets in the ring's tap buffer and wide devices on the clock's path through the mux and driver, and its sigma over 20 samples is at most 0.86 points at the corners and 1.11 points at ss, -40 °C and 1.71 V. The jitter is an estimate. ngspice has no periodic noise analysis and its devices are silent in transient, so the model takes the ring's impulse sensitivity and the noise of every source from `.noise` at simulated operating points, with the reference taken as noiseless. At tt the pump and its amplifier give the largest part (1.66 ps), then the bias generator through the ring's floor filter (1.47 ps).

## Physical

The charge-steering divide-by-2 is the block whose swing is set by a ratio of capacitors, so it is drawn. Its cell is 22.15 by 14.53 µm (321.8 µm²), with the two latches drawn once and placed twice, mirror-symmetric left to right, and the two 5 x 5 µm tail capacitors below them. It has no error in the kit's KLayout deck or in Magic's full rules, and LVS matches its 42 transistors and 6 MIM capacitors. Extraction adds 44.3 fF of wiring, about 2 fF on each load node, and the lowest level of the load nodes is 0.35, 0.31 and 0.40 V at tt, ss and ff. The ports clk_p, clk_n, out, vdd and vss are labelled on metal in the top cell.

![Layout of the charge-steering divide-by-2](steering_divider.png)

The ring's stages, band bank, switches and tap buffers are drawn too, because their wiring sets the ring's frequency. The cell is 29.78 by 45.41 µm (1352.5 µm²). Its three stage columns stand at a 10 µm pitch in the order 1, 3, 2, each with its five MIM bits stacked under it over bare field and each switch beside its own bit, and each ring node runs on a track of its own across the three columns so that the nodes carry the same load. It has no error in the kit's KLayout deck or in Magic's full rules, and LVS matches its 63 devices. Neither deck measures the enclosure of diffusion and tap by nsdm and psdm (nsd.5a and psd.5a, 0.125 µm), so a KLayout script of the project's own measures it on both drawn cells and finds no violation. Extraction adds 179.8 fF of wiring, 10.7 to 10.9 fF on each ring node, and the drawn ring runs its top band at 1.540, 1.163 and 1.973 GHz at tt, ss and ff, where the schematic with its wire estimates ran at 1.683, 1.254 and 2.173 GHz. The ring's bias (ring_bias) is still a schematic.

![Layout of the ring](ring.png)

The control logic is 2362 cells of sky130_fd_sc_hd (24,514 µm² of cells) after the stock OpenROAD flow, in the clean-clone run of commit cd88517. Its worst setup slack is 0.152 ns and its worst hold slack 0.071 ns, with the divided clock timed at the 3.5 ns that the band search can reach, over the ss 1.60 V 100 °C and ff 1.95 V -40 °C libraries with a 5 % derate, and it routes with no DRC, open-net or antenna violation. The logic's power is not included in the power row of the performance table and has not been estimated.

## Verification

Three sign-off configurations hold the IP. `signoff/pll.toml` runs every bench at tt, ss and ff, with the divide-by-2 and the ring extracted from their layouts, and holds each figure to the specification's limits. `signoff/steering_divider.toml` checks the drawn divider alone (DRC, LVS, extraction and its row `divider_alone`), and `signoff/ring.toml` the drawn ring alone (DRC, LVS, extraction and its row `ring_top`, the top band with the schematic bias around it). Seven planted faults, each a slip that a designer could make, must be caught:

| fault | caught by |
|---|---|
| the pump's input diode drawn at twice its width | the model's loop bandwidth at tt |
| q2 and q3 exchanged at the divide-by-4/5's first gate | the divider bench's counts |
| the band search keeping a bit while the ring is too slow | the logic's self-checking bench |
| the fallback correcting with the wrong sign | the logic's self-checking bench |
| a load capacitor of the drawn divider at twice its area | LVS |
| band bits 3 and 4 exchanged on every ring stage, in the schematic and the drawing | the vco bench's band overlap |
| a metal plate on one drawn ring node, which LVS passes | the ring's own row `ring_top` |

## Limitations

- Only the divide-by-2 and the ring are drawn. The other blocks, the ring's bias among them, are schematics with junction areas and estimated wire loads, so their figures will move once they are drawn.
- Drawing the divider lowered its highest working frequency at ss from 2.4 to 1.8 GHz, against the 1.6 GHz that the band search needs and the drawn ring's own top of 1.16 GHz there.
- At the ends of the tuning window, where the specification sets no limit, the pump's mismatch reaches 7.6 %.
- The CI run takes about 400 CPU-minutes and 62 minutes on 8 cores with the drawn ring, over the 240 CPU-minutes and 40 minutes aimed at.
