# Flow of the PLL control logic

The control logic (`pll_control` in `rtl/`) is taken from RTL to a routed layout on sky130hd by the stock OpenROAD flow. `config.mk` sets the flow up, `constraint.sdc` holds the constraints, and `run.py` runs the flow and prints the figures that sign-off judges. The SystemVerilog is read by Yosys's built-in slang front end, with `rtl/` on the include path for `pump_trim.svh`.

## Clocks

| clock | port | period | source |
|---|---|---|---|
| `ref_clk` | `ref_clk` | 10 ns | reference, 100 MHz |
| `fb_clk` | `fb_clk` | 3.5 ns | divided ring clock, at the fastest rate of a band search |
| `pclk` | `pclk` | 20 ns | register clock, 50 MHz |

In lock fb runs at 100 MHz, but the band search visits every band. The ring's top frequency is 2.23 GHz at the fast corner (code 0 with vctrl at vdd, in the divider bench), and with N = 8 fb then reaches 279 MHz, or 3.59 ns. The period is rounded down to 3.5 ns.

The three clocks are unrelated, and no clock group is declared, so every path between two of them is either timed or named in the exceptions below. The uncertainty is 0.25 ns for setup and 0.10 ns for hold. Every input has a 0.2 ns transition and every output a 20 fF load.

Each clocked port is budgeted against the clock that launches or captures it, with 30 % of that clock's period outside the block (`-max`) and nothing as the least delay (`-min 0`).

| ports | clock |
|---|---|
| `psel`, `penable`, `pwrite`, `paddr`, `pwdata`, `prdata`, `pready` | `pclk` |
| `band`, `five`, `preset`, `enable`, `trim`, `locked`, `cal_fail` | `ref_clk` |
| `ref_lost` | `fb_clk`, falling edge |

`hold` and `bypass` are gated from flops of several domains, and `fll_up` and `fll_down` from the fallback's packet flops and `ref_lost`. The core takes them without a clock (the pump's steering switches and the mux's synchronisers). Every path to them is bounded at 2.45 ns, 70 % of fb's period. `up` and `down` come from the PFD with no clock of the logic, and are treated as synchroniser inputs (see below).

The reset `rst_n` is asynchronous. It has no clock, its arrival at the three reset synchronisers is bounded to 10 ns, and it has no removal check.

## Exceptions

OpenSTA has no `-datapath_only` option, so each bound below is a `set_max_delay -ignore_clock_latency`, which leaves out the clock trees in the same way, with a `set_min_delay -ignore_clock_latency 0` beside it.

| exception | paths | reason |
|---|---|---|
| `set_false_path -to` | the first flop (`meta`) of every bit synchroniser and reset synchroniser | the flop may go metastable and the second flop resolves it |
| max delay 1.0 ns | `up`, `down` to their sample flops on the falling edge of fb (`counter.up_high`, `counter.down_high`) | they are the first flops of a synchroniser, and the bound keeps the sample at the edge that the lock test means |
| max delay 3.5 ns | the Gray counts of divided edges and pump requests into `edges_sync` and `pumps_sync` (fb to ref) | a Gray count changes one bit an edge, and the bound keeps the skew between its bits under one fb edge |
| max delay 3.5 ns | the reference's Gray count into the monitor's sampling flop (ref to fb) | as above |
| max delay 3.5 ns | the fallback's packet length and direction into the packet counters and pin flops (`packet.counts_left`, `packet.cycles_left`, their end flags, `packet.up_on`, `packet.down_on`, ref to fb) | they hold still from the packet's request to its acknowledge, and the bound keeps their capture well inside that |
| max delay 10 ns | the sent copy of CTRL, BAND and LOCK into `config_transfer.q` (pclk to ref) | the copy holds still from request to acknowledge, and the bound keeps the capture well inside that |
| max delay 10 ns | CODE into `code_transfer.q` (ref to pclk) | as above |
| max delay 2.45 ns | every path to `hold`, `bypass`, `fll_up` and `fll_down` | see Clocks |
| `set_max_delay 10 -ignore_clock_latency -from rst_n` | reset to the reset synchronisers | reset has no clock, but its arrival is still bounded |
| `set_false_path -hold -from rst_n` | reset | a release close to an edge is resolved by the synchronisers' second flop |

Each bus is bounded by the shorter period of its two clocks. A path between two clocks that no exception names would be timed as a path of two related clocks, so it cannot be hidden.

OpenSTA's `check_setup` lists `hold`, `bypass`, `fll_up` and `fll_down` as outputs with no output delay and the sample flops of `up` and `down` as unconstrained endpoints, because their only bounds are the max delays above. Those bounds are timed, and the paths are reported in the flow's path-delay group.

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

The flow takes one thread under sign-off, because `nproc` follows the bench's share of cores, and about 7 minutes. By hand it takes a quarter of the cores.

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

The flow bench gave these figures in a run of `signoff sim signoff/pll.toml flow --corner tt` on the sources of commit 03cac26, from the routed sky130hd netlist with extracted parasitics.

| figure | value |
|---|---|
| `setup_slack_ns` | 0.1601 |
| `hold_slack_ns` | 0.0691 |
| `violations` | 0 |
| `setup_slack_slow_ns` | 0.1601 |
| `setup_slack_fast_ns` | 0.7530 |
| `hold_slack_slow_ns` | 0.2028 |
| `hold_slack_fast_ns` | 0.0691 |
| `cells` | 1497 |
| `cell_area_um2` | 17066 |
| `flow_minutes` | 7.2 |

The worst setup path runs from the monitor's `ref_lost` flop to its output port, against 30 % of fb's 3.5 ns period, at the slow corner. The worst hold path runs from `up` to its sample flop at the fast corner, against the zero bound.
