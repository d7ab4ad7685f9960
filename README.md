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
```

The loop is an integer-N charge-pump PLL. A tri-state PFD drives a current-steering pump whose dump node a replica amplifier holds at vctrl. A second-order RC filter (15 kΩ, 16 pF, 0.36 pF) sets a crossover near 4.3 MHz. The oscillator is a three-stage current-starved ring of low-threshold devices with a 5-bit MIM bank on each stage. The feedback path is a phase splitter, the charge-steering divide-by-2 and a static divide-by-4/5. A glitch-free mux selects the reference as a bypass clock, and a tapered inverter chain drives the 250 fF lane clock spine.

## Results

Every figure here comes from the schematic, with junction areas and estimated wire loads but no extracted layout. Each was made by `signoff run signoff/pll.toml`, in the bench that the row names, at the corners of the sign-off (tt: 1.8 V and 27 °C; ss: 1.71 V, 125 °C, high R and C; ff: 1.89 V, -40 °C, low R and C).

| figure | bench | limit | tt | ss | ff |
|---|---|---|---|---|---|
| loop locked from preset, 1.6 ns initial error | loop | 1 | 1 | 1 | 1 |
| static phase error (ps) | loop | | 6.3 | -9.9 | -3.5 |
| settling to ±50 ps (ns) | loop | | 395 | 245 | 315 |
| reference spur at 100 MHz offset (dBc) | loop | -35 | -68.9 | -60.4 | -65.0 |
| power of the whole core in lock (mW) | loop | 6 at tt | 3.26 | 2.99 | 3.57 |
| band and lock voltage found open loop | loop | | 9, 0.947 V | 1, 0.941 V | 17, 0.929 V |
| Kvco at the lock point (MHz/V) | loop | | 264 | 157 | 373 |
| lowest frequency of the bands (GHz) | vco | 0.75 | 0.542 | 0.433 | 0.656 |
| highest frequency of the bands (GHz) | vco | 1.05 | 1.433 | 1.087 | 1.816 |
| smallest overlap of adjacent bands (%) | vco | 5 | 19.3 | 8.4 | 32.3 |
| divider cases that miscount, of 8 | divider | 0 | 0 | 0 | 0 |
| loop locked with N = 8 | loop8 | 1 | 1 | | |

The ring's Kvco near 1 GHz is 264 MHz/V at tt, nearly twice the plan's 140 MHz/V, because each band must still tune 12 % in the slow corner's narrow window. The pump therefore runs at 70 µA rather than 130 µA, so that the product of pump current, filter resistor and Kvco is 1.02 times the plan's at tt, 0.74 times at ss and 1.25 times at ff (from the loop runs' Kvco, R of 15.0, 17.8 and 12.6 kΩ fitted from an AC sweep of loop_filter alone, and pump currents of 70.6, 72.2 and 73.0 µA from a DC run of bias and charge_pump at mid-rail, all on the schematic). The plan's phase-margin window spans 0.5 to 1.7 times.

The rows of jitter, phase margin, loop bandwidth, lock time, model agreement, reference loss, holdover, bypass pulse, duty cycle, pump mismatch, the logic and its flow are not met yet, because their benches, the model and the logic are not built. Each stands in `signoff/pending` with its reason, and `signoff run` still runs and prints them. The stretch row for jitter gates nothing.

![Lock transient at tt](doc/lock_transient.png)

The plot shows vctrl and the reference-to-fb offset in the tt loop run above, drawn by `make plots` from that run's folder.

## Pins of the core

| pin | direction | function |
|---|---|---|
| ref | in | 100 MHz reference |
| enable | in | bias and ring on |
| reset_b | in | clears the mux's synchronisers, active low |
| preset | in | drives vctrl to vdd/2 |
| hold | in | steers both pump currents to the dump node |
| bypass | in | selects the reference at the output |
| five | in | divide by 5 (N = 10) when high, by 4 (N = 8) when low |
| band0 to band4 | in | oscillator band, band4 the most significant, a higher code runs slower |
| trim0, trim1 | in | lowers the pump current by 12.5 % an LSB |
| ref_lost | in | clears the reference side of the mux at once |
| fb_o, up_o, down_o | out | divided clock and pump requests, buffered for the logic |
| out | out | the output clock |

Every block is a hand-written SPICE subcircuit in `circuits/`, with the reason for each size beside the device, junction areas on every transistor and an estimated wire capacitor (`cw*`) on every net. `circuits/pll_core.spice` joins them. Sizes come from the gm/ID and delay tables in `benches/char/tables/`, which `make tables` writes.

## Running it

You need ngspice, the sky130A PDK under `PDK_ROOT`, Python 3 with venv, and the sign-off command `signoff`, which is a tool that the project needs and does not contain. The Makefile makes its own virtual environment in `.venv` from `requirements.txt`.

```
make loop     # the transistor loop at the typical corner, printing its figures
make check    # the tests: pytest, then signoff run on each configuration in signoff/
```

`make check` is the test command that CI runs. Its last line is the verdict of `signoff run`, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every miss is on the list of open items in `signoff/pending`, which CI prints. Other targets are `make vco`, `make divider`, `make loop8` (the loop with N = 8), `make tables` and `make plots`.

## Benches

| bench | what it runs |
|---|---|
| loop | The whole core on transistors. It searches the band and the lock voltage open loop with the pump held, presets them, starts with the reference 1.5 ns late and runs until the error has settled and for 30 more reference cycles, at 50 steps a ring cycle with trap. It prints locked, phase_error_ps, settle_ns, spur_dbc and power_mw. |
| vco | bias and vco with their real loads, every band at both ends of the pump's compliance window |
| divider | phase_splitter, steering_divider and divider45 at 0.5, 0.8, 1.05 and 1.6 GHz with both values of five, requiring exact counts |

The loop is locked when, over the last 20 reference cycles, every reference-to-fb edge offset lies within ±50 ps and their spread is under 20 ps. The spur is taken from an FFT of the output over the last 30 reference cycles, and the power is the supply's average over the same cycles. `benches/behavioural.spice` holds bench-only behavioural models of every block, which `benches/loop.py --behavioural NAMES` swaps in. They were used to close the loop first.

## Documents

- `doc/design_review.rst` keeps the review of the plan, with the test or run that covers each fault.
- `doc/failures.md` records each design failure with its cause and fix.
- `doc/lock_transient.png` shows the lock transient of the typical-corner loop run.
