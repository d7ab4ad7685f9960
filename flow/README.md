# Flow of the PLL control logic

The control logic (`pll_control` in `rtl/`) is taken from RTL to a routed layout on sky130hd by the stock OpenROAD flow. `config.mk` sets the flow up, `constraint.sdc` holds the constraints, and `run.py` runs the flow and prints the figures that sign-off judges. The SystemVerilog is read by Yosys's built-in slang front end, with `rtl/` on the include path for `pump_trim.svh`.

## Clocks

| clock | port | period | source |
|---|---|---|---|
| `ref_clk` | `ref_clk` | 10 ns | reference, 100 MHz |
| `fb_clk` | `fb_clk` | 10 ns | divided ring clock |
| `pclk` | `pclk` | 20 ns | register clock, 50 MHz |

The three clocks are asynchronous to each other. Every crossing goes through the logic's own synchronisers, so no path between two clocks is timed. The uncertainty is 0.25 ns for setup and 0.10 ns for hold. Every input has a 0.2 ns transition and every output a 20 fF load.

Each port is budgeted against the clock that launches or captures it, with 30 % of that clock's period outside the block (`-max`) and nothing as the least delay (`-min 0`).

| ports | clock |
|---|---|
| `psel`, `penable`, `pwrite`, `paddr`, `pwdata`, `prdata`, `pready` | `pclk` |
| `up`, `down` | `fb_clk`, rising edge (sampled on the falling edge) |
| `band`, `five`, `preset`, `enable`, `trim`, `locked`, `cal_fail` | `ref_clk` |
| `ref_lost` | `fb_clk`, falling edge |
| `hold` | `ref_clk`, and `fb_clk` falling edge |
| `bypass` | `ref_clk`, `fb_clk` falling edge, and `pclk` |

The reset `rst_n` is asynchronous. It has no clock, its arrival at the three reset synchronisers is bounded to 10 ns, and it has no removal check.

## Exceptions

| exception | reason |
|---|---|
| `set_clock_groups -asynchronous` on the three clocks | the clocks are unrelated and every crossing is synchronised |
| `set_max_delay 10 -ignore_clock_latency -from rst_n` | reset has no clock, but its arrival is still bounded |
| `set_false_path -hold -from rst_n` | a release close to an edge is resolved by the synchronisers' second flop |

## Corners

The flow repairs and times two corners at once, each with a 5 % derate (early 0.95, late 1.05) on cells and nets, which `constraint.sdc` sets. The slacks are taken after detailed routing, from parasitics extracted by OpenRCX.

| corner | Liberty |
|---|---|
| slow | `sky130_fd_sc_hd__ss_100C_1v60.lib` |
| fast | `sky130_fd_sc_hd__ff_n40C_1v95.lib` |

Synthesis maps to the typical library of the platform. Repair keeps a margin of 0.1 ns on setup and on hold.

## Running

Run the flow as the sign-off bench:

```
signoff sim signoff/pll.toml flow --corner tt --out build/flow-try
```

`make flow` does the same. The bench puts every output of the flow under its own run folder (`SIGNOFF_DIR`). Run by hand (`.venv/bin/python flow/run.py`), the flow works in `build/flow`. Each run empties the flow's folders first. Progress is printed on stderr and the figures on stdout.

The flow takes one thread under sign-off, because `nproc` follows the bench's share of cores, and about 6 minutes. By hand it takes a quarter of the cores.

## Figures

| figure | meaning |
|---|---|
| `setup_slack_ns` | worst setup slack (recovery and the reset bound included) over both corners |
| `hold_slack_ns` | worst hold slack (removal included) over both corners |
| `violations` | `drc_violations` + `unrouted_nets` + `antenna_nets` |
| `setup_slack_slow_ns`, `setup_slack_fast_ns`, `hold_slack_slow_ns`, `hold_slack_fast_ns` | worst slack at each corner |
| `drc_violations` | entries in the detailed router's DRC report |
| `unrouted_nets` | nets with two or more pins and no wire |
| `antenna_nets` | nets that `check_antennas` finds in violation |
| `cells`, `cell_area_um2` | logic cells (taps and fillers left out) and their area |
| `flow_minutes` | wall time of the flow |

`checks.tcl` measures the slacks and counts in the session of the flow's final report and writes them to `flow_checks.rpt` in the reports folder. An open net stops the flow in detailed routing (DRT-0206), so the bench then fails rather than counting it. The bench also fails when the flow fails, when a report is missing, or when a line of one can't be read.

## Results

The flow bench gave these figures in the sign-off run that `.ci/run` made on a clean clone of commit f5bb166.

| figure | value |
|---|---|
| `setup_slack_ns` | 0.8683 |
| `hold_slack_ns` | 0.1043 |
| `violations` | 0 |
| `setup_slack_slow_ns` | 0.8683 |
| `setup_slack_fast_ns` | 1.5947 |
| `hold_slack_slow_ns` | 0.3776 |
| `hold_slack_fast_ns` | 0.1043 |
| `cells` | 1327 |
| `cell_area_um2` | 14882 |
| `flow_minutes` | 5.8 |

The worst setup path runs from `up` to the pump sample flop on the falling edge of fb, and the worst hold path is a synchroniser's second flop at the fast corner.
