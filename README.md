# gasket-clock

gasket-clock is the transmit clock PLL for the SerDes lanes of a SKY130 chip. It multiplies a 100 MHz reference to 1.0 GHz (N = 10) or 0.8 GHz (N = 8) from 1.8 V ±5 % over -40 to 125 °C. It is designed at transistor level on the open sky130A PDK. The first divide-by-2 after the ring is a charge-steering latch pair, whose swing is set by a ratio of capacitors rather than by a static current.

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

The loop is an integer-N charge-pump PLL. A tri-state PFD drives a current-steering pump whose dump node a replica amplifier holds at vctrl. A second-order RC filter (15 kΩ, 16 pF, 0.36 pF) sets a crossover near 4.2 MHz at the typical corner. The oscillator is a three-stage current-starved ring of low-threshold devices with a 5-bit MIM bank on each stage. Its starving current has two parts: a floor, mirrored from the bias through an RC filter whose pole lies near 11 kHz, and a V-to-I part that follows vctrl. The filter keeps the noise of the bias and its mirrors out of the ring's frequency, and a gate across its resistor settles it quickly while preset is high. The feedback path is a phase splitter, the charge-steering divide-by-2 and a static divide-by-4/5. A glitch-free mux selects the reference as a bypass clock, and a tapered inverter chain drives the 250 fF lane clock spine. The constant-gm bias starts from a copy of its own core current, so it reaches its working point at every corner from a slow supply ramp or from enable.

The logic in `rtl/` starts the loop, searches the band by counting divided clocks against the reference, declares lock, trims the pump per band, flags a lost reference and holds the registers. Its guide is `rtl/README.md`. The model in `model/` predicts the loop's margin, bandwidth, jitter and lock time from block simulations at each corner.

## Results

Every figure here comes from one `signoff run signoff/pll.toml` on commit b673e90, run by `.ci/run` on a clean clone. The circuits are schematics with junction areas and estimated wire loads, and no layout is extracted yet. Rows marked model come from the phase-domain model, whose parameters the model bench measured on those schematics at the same corner. The corners are tt (1.8 V, 27 °C), ss (1.71 V, 125 °C, high R and C) and ff (1.89 V, -40 °C, low R and C).

| figure | bench | source | limit | tt | ss | ff |
|---|---|---|---|---|---|---|
| loop locked from preset, 1.6 ns initial error | loop | schematic | 1 | 1 | 1 | 1 |
| static phase error (ps) | loop | schematic | | -2.5 | 8.1 | 6.0 |
| settling to ±50 ps (ns) | loop | schematic | | 405 | 455 | 365 |
| reference spur at 100 MHz offset (dBc) | loop | schematic | -35 | -66.0 | -74.7 | -67.1 |
| power of the whole core in lock (mW) | loop | schematic | 6 at tt | 3.51 | 3.21 | 3.97 |
| band and lock voltage found open loop | loop | schematic | | 12, 0.864 V | 4, 0.945 V | 23, 0.969 V |
| loop locked with N = 8 | loop8 | schematic | 1 | 1 | 1 | 1 |
| static phase error with N = 8 (ps) | loop8 | schematic | | 0.7 | 14.5 | -23.4 |
| lowest frequency of the bands (GHz) | vco | schematic | 0.75 | 0.565 | 0.420 | 0.711 |
| highest frequency of the bands (GHz) | vco | schematic | 1.05 | 1.683 | 1.244 | 2.174 |
| highest frequency, ring's wire estimates doubled (GHz) | vco_wires | schematic | 1.05 at ss | | 1.079 | |
| smallest overlap of adjacent bands (%) | vco | schematic | 5 | 15.3 | 7.2 | 24.9 |
| Kvco near 1 GHz (MHz/V) | vco | schematic | | 243 | 158 | 331 |
| divider cases that miscount, of 10 | divider | schematic | 0 | 0 | 0 | 0 |
| ring's top frequency, a divider case (GHz) | divider | schematic | | 1.713 | 1.262 | 2.230 |
| least bias current after start-up, over its working point's | bias | schematic | 0.95 | 0.99999 | 0.99996 | 0.99998 |
| least phase margin, every lockable band and both ratios (deg) | model | model | 55 | 62.6 | 63.0 | 60.8 |
| crossover at 1.0 GHz (MHz) | model | model | 4 to 6 at tt | 4.15 | 2.93 | 4.61 |
| rms jitter, 10 kHz to 40 MHz at 1.0 GHz (ps) | model | model | 12 (stretch 9) | 2.29 | 2.47 | 2.12 |
| lock time from reset, worse ratio (µs) | model | model | 10 | 6.98 | 6.34 | 6.17 |
| model against transistors on a 1.2 ns phase step (%) | compare | model and schematic | 20 | 6.0 | 4.7 | 5.0 |
| failed cases of the logic bench, of 257 | logic | model plant | 0 | 0 | | |
| output bits unknown after reset | logic | Icarus | 0 | 0 | | |

The bias row is the least over -40, 27 and 125 °C and 1.71 and 1.89 V at each corner. The jitter is an estimate from simulated sensitivities and device noise, with the reference taken as noiseless. At tt the pump and its amplifier give 1.81 ps of it, the ring's mirrors and V-to-I 0.93 ps, the ring's own devices 0.83 ps thermal and 0.34 ps flicker, the headers and footers 0.30 ps, the filter resistor 0.41 ps and the bias generator 0.09 ps. The model bench measured a pump of 69.6, 73.7 and 70.3 µA at trim code 0, R of 15.3, 18.2 and 12.9 kΩ, C1 of 16.0, 17.9 and 14.1 pF and C2 of 0.41, 0.45 and 0.38 pF at tt, ss and ff, with the pump and ring attached.

The crossover at ss lies below the 4 MHz that the typical corner must meet, because the ring's Kvco is lower there. The margin and jitter rows bound it at ss. The ring's floor current carries about 80 % of its current at lock. It is filtered, so its share adds no noise, and a smaller floor would have raised Kvco. The ring draws 1.32 mW at tt in the vco bench, above the 1.2 mW budgeted for it, because of its sized wire loads and the current that the slow corner needs for speed.

The rows of reference loss, holdover, bypass pulse, duty cycle, pump mismatch and the logic's flow are not met yet, because their benches are not built. Each stands in `signoff/pending` with its reason, and `signoff run` still runs and prints them. The stretch row for jitter gates nothing.

![Lock transient at tt](doc/lock_transient.png)

The plot shows vctrl and the reference-to-fb offset in the tt loop run above.

![Tuning curves at tt, ss and ff](doc/tuning_curves.png)

The tuning curves of every band are drawn from the vco bench's runs above, with the 0.75 and 1.05 GHz limits dashed.

![Phase noise by source at 1.0 GHz, tt](doc/phase_noise.png)

Phase noise by source at 1.0 GHz comes from the model at tt, with the parameters of the model bench's run above. The bias and mirror path into the ring's current is drawn apart from the ring's own devices.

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
| ref_lost | in | clears the reference side of the mux at once |
| fb_o, up_o, down_o | out | divided clock and pump requests, buffered for the logic |
| out | out | the output clock |

Every block is a hand-written SPICE subcircuit in `circuits/`, with the reason for each size beside the device, junction areas on every transistor and an estimated wire capacitor (`cw*`) on every net. The ring's wire estimates come from a floor-plan sketch of its bank, whose lengths stand in `circuits/vco.spice`. `circuits/pll_core.spice` joins the blocks. Sizes come from the gm/ID and delay tables in `benches/char/tables/`, which `make tables` writes.

## Running it

You need ngspice, Icarus Verilog, the sky130A PDK under `PDK_ROOT`, Python 3 with venv, and the sign-off command `signoff`, which is a tool that the project needs and does not contain. The Makefile makes its own virtual environment in `.venv` from `requirements.txt` (NumPy, SciPy, Matplotlib, pytest and cocotb).

```
make loop     # the transistor loop at the typical corner, printing its figures
make model    # every block measured at the typical corner, then the model
make logic    # the logic's self-checking bench and reset test
make check    # the tests: pytest, then signoff run on each configuration in signoff/
```

`make check` is the test command that CI runs. Its last line is the verdict of `signoff run`, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every miss is on the list of open items in `signoff/pending`, which CI prints. Other targets are `make vco`, `make vco-wires` (the ring at ss with its wire estimates doubled), `make divider`, `make bias`, `make loop8` (the loop with N = 8), `make compare`, `make trim-table` (the pump trim table from model runs at the three corners), `make tables`, `make plot-runs` and `make plots`.

## Benches

| bench | what it runs |
|---|---|
| loop, loop8 | The whole core on transistors with N = 10 or 8. It searches the band and the lock voltage open loop with the pump held, presets them, starts with the reference 1.5 ns late and runs until the error has settled and for 30 more reference cycles, at 50 steps a ring cycle with trap. It prints locked, phase_error_ps, settle_ns, spur_dbc and power_mw. |
| vco, vco_wires | bias and vco with their real loads, every band at both ends of the pump's compliance window; vco_wires doubles every wire estimate of the ring |
| divider | bias, vco, phase_splitter, steering_divider and divider45 at 0.5, 0.8, 1.05 and 1.6 GHz and at the ring's own top frequency (code 0, vctrl at vdd), with both values of five, requiring exact counts |
| bias | bias with the charge pump and ring as loads, after a 10 µs supply ramp and after enable, against its working point, at -40, 27 and 125 °C and 1.71 and 1.89 V at each corner |
| model | every block measured at the corner (ring bands and Kvco, pump current at each trim code, R, C1 and C2 with the pump and ring attached, the PFD's reset pulse, the divider's delay, and the noise of each source), then the model's phase margin, bandwidth, jitter and lock time |
| compare | the model bench's measurements, then the transistor loop from its own preset with reference phase steps of +1.2 and -1.2 ns 40 reference cycles apart, against the model's response |
| logic | the cocotb bench around the behavioural loop and the reset test, in Icarus |

The loop is locked when, over the last 20 reference cycles, every reference-to-fb edge offset lies within ±50 ps and their spread is under 20 ps. The spur is taken from an FFT of the output over the last 30 reference cycles, and the power is the supply's average over the same cycles. `benches/behavioural.spice` holds bench-only behavioural models of every block, which `benches/loop.py --behavioural NAMES` swaps in. They were used to close the loop first.

## The model

The model takes every figure from the model bench's block simulations at the corner in hand. The open loop is the PFD and pump gain Icp/2π, the filter's impedance, the ring's 2πKvco/s at the band and lock voltage, 1/N, and the delay of half a reference period and the divider. The phase margin is the least over every band in which either mode can lock, each with the pump current at its trim code. The trim table in `rtl/pump_trim.svh` is written by `model/trim_table.py` from model runs at the three corners, and it trims the pump on the bands where the loop gain is highest. The step response is computed cycle by cycle, because the pump's charge lands once a reference period.

Jitter is an estimate from simulated sensitivities and device noise, since ngspice has no periodic noise analysis and its devices are silent in transient. The ring's own noise comes from its impulse sensitivity (30 charge kicks in one transient at 200 steps a cycle) and from `.noise` at 30 frozen points of its cycle, thermal and flicker apart. Every device that sets the ring's current, from the bias to the headers, enters through the ring's measured sensitivity to its bias nets. The pump's noise comes from `.noise` at the lock voltage, weighted by the share of the cycle in which it reaches vctrl, and the filter resistor's from `.noise` of the filter. The reference is taken as noiseless. Lock time runs the SystemVerilog logic from reset around a behavioural loop (`model/plant.py`) built from the same figures, through cocotb on Icarus, and takes the worse of the two ratios.

## Documents

- `rtl/README.md` is the logic's guide, with its registers, operation and bench cases.
- `doc/design_review.rst` keeps the review of the plan and of the first loop, with the test or run that covers each fault.
- `doc/failures.md` records each design failure with its cause and fix.
- `doc/lock_transient.png`, `doc/tuning_curves.png` and `doc/phase_noise.png` are drawn by `make plots` from the runs that `make plot-runs` leaves.
