# PLL control logic

`pll_control` starts the PLL, chooses its oscillator band, declares lock, watches the reference and holds the registers. When the phase loop cannot lock, it runs a frequency-locked fallback instead. It runs on three clocks: the reference (`ref_clk`), the divided clock from the core (`fb_clk`) and the register clock (`pclk`, 50 MHz). Reset (`rst_n`) is asynchronous and active low, and each clock domain releases it through its own two-flop synchroniser. The core's `reset_b` pin takes the same reset and is not driven by the logic.

| module | clock | function |
|---|---|---|
| `pll_control` | | top level and clock-domain crossings |
| `sequencer` | ref | start-up wait, restarts, cal_fail, bypass and enable order, band and trim pins |
| `band_search` | ref | binary search of the band with the final neighbour comparison, run only while the sequencer is searching |
| `lock_detect` | ref | lock windows, loss of lock, the four-window limit and a lock held for 16 windows |
| `frequency_loop` | ref | the fallback's count windows, packet requests, band steps and monitor arming |
| `packet_timer` | fb | the fallback's packets, counted in divided edges |
| `ref_monitor` | ref, fb | Gray count of reference edges, and hold and `ref_lost` on a missing reference |
| `fb_counter` | fb | Gray counts of divided edges and of pump requests |
| `bus_handshake` | any two | bus transfer by request and acknowledge |
| `gray_sync`, `sync_bit`, `sync_bit_fall`, `reset_sync` | any | synchronisers (`sync_bit_fall` on the falling edge) |
| `pll_registers` | pclk | APB3 registers |

`pump_trim.svh` holds the pump trim of each band as one function with a line a band, and `fll_table.svh` holds the fallback's packet length per count of error for each band at N = 10 and N = 8. The model reads both files, so keep their form. `model/trim_table.py` and `model/fll_table.py` generate them from the model's parameters at tt, ss and ff (`make trim-table`, `make fll-table`). `fll_table.svh` comes from model runs whose parameters hold the fallback currents that the pump's characterisation measures (`pump/pump_fll.spice`, 3.9 to 4.4 µA). For parameters without them, `--fll-current A` gives one current for both directions, and the table's first line then says so.

## Ports

| port | direction | function |
|---|---|---|
| `ref_clk` | in | 100 MHz reference |
| `fb_clk` | in | divided clock (the core's `fb_o`) |
| `up`, `down` | in | pump requests (the core's `up_o`, `down_o`) |
| `pclk`, `psel`, `penable`, `pwrite`, `paddr[3:0]`, `pwdata[7:0]` | in | APB3 register port |
| `prdata[7:0]`, `pready` | out | APB3 read data, and ready (always high) |
| `band[4:0]` | out | oscillator band, a higher code runs slower |
| `five` | out | divide by 5 (N = 10) when high, by 4 (N = 8) when low |
| `hold`, `preset` | out | pump hold, and preset of vctrl to vdd/2 |
| `bypass`, `enable` | out | bypass select of the clock mux, and bias and ring enable |
| `trim[1:0]` | out | pump current trim |
| `fll_up`, `fll_down` | out | the fallback's current into vctrl (ring faster) and out of it (ring slower), active high |
| `ref_lost` | out | reference lost, straight from its fb-domain flop |
| `locked`, `cal_fail` | out | lock declared, and calibration failed |

Every output comes from a flop except `pready`, which is tied high, `hold`, which is the OR of the sequencer's flop, the monitor's flop and the monitor's pump-request gate, `bypass`, which selects between the sequencer's flop and the CTRL register's flop (see "Band override, trim and bypass"), and `fll_up` and `fll_down`, each the AND of its packet flop in the fb domain and the inverse of `ref_lost`.

## Registers

| address | name | bits | reset |
|---|---|---|---|
| 0x0 | CTRL | 0 enable, 1 five, 2 bypass, 3 restart (write only, reads 0), 4 FLL (forces the fallback) | 0x03 |
| 0x1 | BAND | 4:0 band value, 7 override enable | 0x00 |
| 0x2 | LOCK | 1:0 lock window (0: 64, 1: 32, 2: 16 reference cycles, 3: 64), 2 trim override enable, 4:3 trim value | 0x00 |
| 0x3 | STATUS | 0 locked, 1 ref_lost, 2 cal_fail, 3 searching, 4 fll_active, 5 out_of_range (read only) | |
| 0x4 | CODE | 4:0 band in use, the search's choice or the override (read only) | 0x00 |

The register block answers from the third `pclk` edge after reset is released. Read data is registered in the setup phase, so `prdata` is valid in the access phase.

CTRL, BAND and LOCK reach the reference domain together through `bus_handshake`. When the last transfer has been acknowledged and the registers differ from the copy last sent, the `pclk` side takes a new copy and flips its request. The reference domain captures the copy two edges after the request moves, and flips its acknowledge one edge later, once the sequencer's flops hold the new values. The copy holds still from the request to the acknowledge, so a multi-bit value never crosses while it changes. Writes made while a transfer is in flight, or while the reference is stopped or has not yet started, are sent by the next transfer, so every write takes effect and the reference domain always ends on the latest values. Restarts written while a transfer is in flight merge into one restart. A write reaches the pins about 75 ns after its access phase when the reference runs.

Status bits return to `pclk` through two-flop synchronisers, and CODE returns through a second `bus_handshake`.

## Operation

After reset the sequencer raises `enable`, holds `preset` and `hold`, and waits 32 reference cycles (parameter `WAIT_CYCLES`) while the ring's current settles. The band search then sets one bit at a time from band4 down. Each trial waits 8 settling cycles between the band pins and the first counted edge (parameter `SETTLE_CYCLES`), counts divided edges over 64 reference cycles, and keeps its bit while the count is above 64, because the ring is then still too fast. The final code c and its slower neighbour c + 1 are compared at the end. Whichever of the two no trial has counted yet is counted (code 0 when every bit was dropped), and the code whose count is nearer 64 is chosen, with c on a tie. The divided edges are counted in the fb domain in Gray code and read in the reference domain, so every count is within one edge of the true value.

The sequencer then releases `preset` and `hold`. Lock is declared after two windows in a row in which the count is the window length ±1 and no pump request was high at a falling edge of fb. Once locked, a window whose count is off by more than 2, or in which a pump request was seen, clears `locked` and starts a new search.

A new search, with the 32-cycle wait, also follows a change of `five`, a write of restart, a lost reference and the return of `enable`. A CTRL write that leaves `five` unchanged does not restart the loop.

A completed search is followed by the frequency-locked fallback instead of tracking when FLL is set, or when the search was started by the third loss of lock in a row. The loss count clears on any other restart, on entry to the fallback and once lock has been held for 16 windows.

The band search runs only while the sequencer is in its search state. A restart, a write that starts over or moves to the override, and a low `enable` all leave that state, and the search stops at once, so a search can end tracking only when it was started by the current search state and has run every trial.

## Reference loss

The monitor is armed while `locked` is high, and in the fallback as its section describes. The reference domain counts its rising edges in two Gray bits, held in a flop, and one flop on the falling edge of fb samples them. Every decision is taken from that sample and its copy one fb cycle older, both registered, so no two flops ever read the reference's count at different instants. A Gray sample reads either the old or the new count, and two reference edges between samples read as a change, so a reference that runs faster or slower than fb is never mistaken for a lost one.

Two falling edges of fb in a row whose samples show no reference edge since the one before raise `ref_lost`. Each decision takes a whole fb cycle after its sample, because half a cycle does not close at the fastest fb of a search (see `flow/README.md`), so in lock `ref_lost` rises about 3.5 reference periods after the last rising reference edge, within the four periods that the specification allows (3.60 around the behavioural loop in the `reference_loss` case). The pump is held sooner, at the first unanswered divided edge. While the monitor is armed, a pump request that the logic's registered samples of `up` and `down` show high at a falling edge of fb raises `hold` at once, about 1.5 periods after the last reference edge (1.50 in the same case). In lock no request lasts half a period, so only a missing reference edge, or a phase error that the lock detector also counts as a loss of lock, does that. The first falling edge whose sample shows no reference edge keeps `hold` up from then on. Both stay up until the reference domain, clocked again by the returned reference, sees `ref_lost`, starts a new search and disarms the monitor. STATUS keeps a synchronised copy of `ref_lost`.

## Calibration failure

When the search ends at an end code (0 or 31) the loop still tries, and `cal_fail` is set if lock is not declared within four windows. A search that ends at any other code and fails to lock within four windows is repeated once, because the ring may have moved during the first search, and `cal_fail` is set if the repeated search fails too. In both cases the fallback follows at once, in the same reference cycle as `cal_fail`. Under the band override `cal_fail` is set after four windows with no second search, and the phase loop keeps trying, so lock can still be declared later. `cal_fail` clears at the next search.

## Frequency-locked fallback

In the fallback the logic holds the main pump (`hold` high), keeps `preset` low, stops the lock detector and ignores the PFD. It counts divided edges over windows of 256 reference cycles and answers every count error e = count - 256 with a packet of the fallback current, `fll_up` when the ring is too slow (e < 0) and `fll_down` when it is too fast. A packet lasts min(|e|, 127) * fll_packet(band, five) cycles of fb, and the table's length keeps the gain of one count of error between 0.3 and 0.9 of a count at every corner where the band locks, wherever one length can. `model/fll_table.py` prints the bands where none can. A window with no error opens the next one at once. Otherwise the next window opens 4 reference cycles after the packet's end has returned to the reference domain, so that no window counts the ring while the packet's drop across R still lifts vctrl.

The reference domain hands each packet to the fb domain by request and acknowledge. The number of counts, the length per count and the direction hold still from the request to the acknowledge, and `packet_timer` counts the packet down on falling edges of fb, so a packet ends even when the reference stops. It counts the cycles of each count and the counts in two short counters, whose ends decide within the fastest fb cycle of a search. A request dropped by a restart cancels the packet in flight.

The fallback counts the errors of one sign in a row from the first of a run, and keeps that first error's size. At the eighth error of a run it steps one band toward the target (a lower code when the ring is too slow) if that error is not under half the first, asserts `preset` for 8 reference cycles (`SETTLE_CYCLES`) and counts again with the run cleared. If the eighth is under half the first, a new run starts with it as the first. Eight corrections at a gain of 0.3 or more leave under a tenth of the first error, while a ring held at the window's edge reads the same error to a count or two, which a test of any shrinking would take for progress. An error of one count or less ends the run, because a count that reads one either side of 256 is the loop at rest and no reason to leave the band. At code 0 with the ring too slow, or code 31 with it too fast, no step is taken. `out_of_range` and `cal_fail` are set instead, and the corrections go on at that code. CODE follows each band step.

The fallback is entered in three ways, always after a completed search:

| cause | entry |
|---|---|
| the repeated search, or a search that ended at an end code, fails to lock within four windows | with `cal_fail`, in place of the loop's further tries |
| the third loss of lock in a row | after the new search that the loss starts, in place of tracking |
| FLL written as 1 | after the current or next search, or at once when written while tracking |

A write of FLL = 0 while in the fallback, a restart, a change of `five`, a lost reference and a low `enable` leave the fallback through a new search, as they restart the phase loop. A write of FLL = 0 does not end a search that is running, which then ends in tracking. Under the band override no search runs, so FLL has no effect there, and neither has a failure to lock. `fll_active` and `out_of_range` clear when the fallback is left.

The reference-loss monitor is armed in the fallback from the end of the first window whose error is under 64 counts, until the fallback is left, so that fb lies within a quarter of the reference when the monitor arms. The pump-request rule of the monitor does not run in the fallback. `ref_lost` rises at the second divided edge in a row without a reference edge, between 3 and 4 reference periods after the last one, because fb keeps no phase to the reference here. It ends a packet at once by gating `fll_up` and `fll_down`, the packet counter acknowledges within two falling edges of fb and clears on the edge after, and a returning reference restarts the loop through a new search as in the phase loop. The monitor's hold at the first unanswered edge cannot end a packet in the fallback. While fb runs faster than the reference, some divided edges go unanswered with the reference still running, so that hold would cut every long packet and never let a too fast ring be corrected. Two in a row never go unanswered while fb is under twice the reference. A reference that stops before the monitor is armed leaves the fallback frozen with `fll_active` set and no flag, but the packet in flight still ends by its own count.

## Band override, trim and bypass

With the override bit of BAND set, the sequencer skips the wait and the search and tracks at once with the override code, so `preset` and `hold` fall about 75 ns after the write. From reset `preset` stays asserted until that write lands. A new override code, or a loss of lock under the override, restarts tracking without a search.

The pump trim follows the band in use through `pump_trim.svh`. LOCK's trim override replaces it.

When bypass rises, `enable` is held high for 4 more reference cycles (parameter `BYPASS_ENABLE_HOLD`) even if the same write clears enable. The mux moves to the reference on reference edges through two flops and a latch, and it must close its ring side before the ring stops. `locked` falls when `enable` does.

While `ref_lost` is high the reference domain is frozen, so `bypass` then follows the CTRL register's own flop in the pclk domain. A write of bypass = 0 after the reference has stopped therefore reaches the mux at once, and the mux, whose reference side `ref_lost` has already cleared, moves the output to the ring. When the reference returns, `bypass` stays with the register until `ref_lost` has fallen and no transfer is in flight, and only then returns to the sequencer's flop, which by then holds the same value. The pin therefore moves once for a write of bypass, even one made just before the reference returns.

## Verification

`benches/logic.py` runs the self-checking cocotb bench on Icarus, which closes the logic around the behavioural loop of the model (`model/plant.py`), and then the reset test. It prints `failures` (cases that failed, each named on stderr) and `unknown_outputs`. The bench holds 500 cases and takes about 7 minutes, of which `fll_sweep` takes 2.3, `ring_sweep` 2.1 and `restart_sweep` 1.4. The loop figures of the bench (pump 70 µA, R 15 kΩ, C1 20 pF, C2 0.36 pF, PFD reset 300 ps, divider delay 0.5 ns) are its own inputs, typed from the README, around the ring tables `tests/cases/ring_*.csv`. So is the fallback current of 4 µA in both directions, typed from the architecture's "about 4 µA", which stands for no measured pump.

| case | what must hold |
|---|---|
| `registers` | reset values, read-back, read-only STATUS, restart reads 0 |
| `cold_start_RING_N` | lock on each ring with N = 10 and 8, a band whose count lies within two edges of the best band's in the ring table, plant phase error within 100 ps over 20 cycles, vctrl off the window's edges |
| `unreachable_slow`, `unreachable_fast` | end code chosen, `cal_fail` set, no lock, the fallback entered in the same cycle, `out_of_range` within 250 µs on the end code, a correction after it, and 3 µs later `cal_fail`, `fll_active` and `out_of_range` still set with `hold` high and `preset` low |
| `end_code_reachable`, `end_code_unreachable` | band 0 chosen; lock without `cal_fail` or the fallback when band 0 reaches 1.03 GHz, and when it tops out at 0.99 GHz `cal_fail`, then the fallback and `out_of_range` on band 0 as in `unreachable_*` |
| `retry` | a band that stops reaching gets one new search, then `cal_fail` and the fallback in the same cycle, which steps bands until a count lies within one of 256, with no third search |
| `offset_sweep_N_K` | the slow ring scaled across one band step in 8 points, locking as in a cold start |
| `ring_sweep_N_SCALE` | the typical ring scaled from 0.75 to 1.30 times in 0.5 % steps, in the slow corner's window (0.45 to 1.26 V), locking as in a cold start |
| `reference_loss` | `hold` between 1 and 2 periods and `ref_lost` between 3 and 4 periods after the last edge, vctrl within 50 mV, a new search and lock on return |
| `frequency_jump` | a 15 % reference jump clears `locked` and starts a search |
| `write_five`, `write_restart` | `locked` clears within 10 cycles, and the loop locks again |
| `reset_mid_search` | reset values during reset, and lock after it |
| `band_override` | no search, lock within 2 µs, CODE reads the override, trim override and return |
| `bypass_enable` | `enable` falls exactly 4 reference cycles after `bypass` rises |
| `bypass_reference_lost` | with the reference stopped in bypass and `ref_lost` up, a write of bypass = 0 reaches the pin, and the pin holds still when the reference returns |
| `writes_before_reference` | LOCK = 0x02 and BAND = 0x85 written before the reference starts: no search, band 5, CODE reads 5, a lock window of 16 cycles, and `locked` or `cal_fail` within four such windows |
| `writes_while_reference_lost` | LOCK (window 16, trim override) and BAND (override of the locked band) written while the reference is lost in bypass: on its return no search runs, and the trim pins, the window and CODE follow both writes |
| `bypass_write_before_return` | in bypass with the reference lost, a write of bypass = 0 whose access phase comes 2, 4, 6, 8 or 10 ns before the reference returns, or 20 or 40 ns after it while `ref_lost` is still up, moves the pin exactly once, to 0 |
| `reference_slowdown` | locked, then the reference slowed by 15 % at the start of a lock window, from six starting phases 250 ps apart, with the monitor's sampling flop shown each new reference count 300 ps early: `ref_lost` never rises |
| `restart_sweep` | a restart written from 450 ns before to 30 ns after the end of a search, in 10 ns steps, with `pclk` at two phases 5 ns apart (98 points, each from reset): every search that ends in tracking has run all five trials, a full search follows the restart, and it chooses the same band |
| `fll_force_wait`, `fll_force_search`, `fll_force_tracking` | FLL written during the wait, in the middle of a search, or in lock: the fallback follows a search that ran all five trials (in lock, none runs, and entry follows within 4 reference cycles on the same band), on a band whose count lies within two edges of the best band's, with STATUS reading fll_active, and it settles |
| `fll_entry_losses` | three losses of lock in a row, each made by moving the reference 6 ns at once: the first two relock, and the search after the third is followed by the fallback, which settles |
| `fll_losses_cleared` | the same with lock held for 16 windows before the third loss, which then relocks |
| `fll_dither_drawn_RING_N` | the drawn ring's tables at ss and ff (`tests/cases/drawn_ring/`), the slowest and fastest corner for which the packet table is made, with N = 10 and 8, FLL written at start and the count dithered by one: the fallback settles, and from its first zero count on it takes no band step and the ring's own frequency lies within one count of 256 over each of the next 12 windows |
| `fll_stop_correction` | the ring stepped 3 % faster once settled, and the reference stopped a third of the way into the packet that follows: `ref_lost` within 4 periods of the last edge, both fallback pins low from `ref_lost` on, the packet counter cleared, vctrl within 50 mV of the filter's level at the stop, and STATUS showing ref_lost; on return a new search and the fallback again |
| `fll_stop_window` | the same with the reference stopped in the middle of a window, with no packet running |
| `fll_stop_first_correction` | the ring scaled so that the target lies halfway between two bands, the monitor armed in the first correction after entry, and the reference stopped in it as in `fll_stop_correction` |
| `fll_stop_after_step` | the ring stepped 15 % faster once settled, out of the band's reach: a band step, and the reference stopped in the first correction after it as in `fll_stop_correction` |
| `fll_reference_gap` | one reference edge left out in a window: the monitor sees it, `ref_lost` stays low, and the fallback stays and settles again |
| `fll_restart` | a restart in the fallback with FLL still set runs a full search and the fallback again, and a write of FLL = 0 runs a search after which the phase loop locks |
| `fll_sweep_N_SCALE` | the points of `ring_sweep` with FLL written at start: the search's band at entry judged as in a cold start, then each settles within 250 µs of entry, stepping bands if it must, or ends on an end code with `out_of_range` and `cal_fail` |

A fallback case settles when a window counts 256 ± 1 within 100 µs of entry. Wherever a case waits for the fallback to settle, apart from `fll_sweep_*`, `fll_dither_*`, `retry` and `end_code_unreachable`, the count must then stay within one for 4 more windows on the same band. Every fallback case also fails as soon as a count grows by more than two, to five or more, between two windows of one band, since each correction leaves the ring nearer the target and a count lies within two of the ring's own. A loop that runs away is then caught within a few windows.

The dither of `fll_dither_*` moves the reference's phase along straight lines between seeded random points within ±5 ns, a new point every 64 cycles, so that a count over 256 cycles reads up to one edge either side of the ring's own count. Those cases judge the ring's own frequency over each window from the plant's ring phase at the reference edges.

In the `fll_stop_*` cases vctrl is judged against the level it returns to once no current flows, the charge on C1 and C2 over their sum, taken at the stop. While a packet runs its current lifts vctrl above that level by about I R C1 / (C1 + C2), 60 mV at 4 µA and 15 kΩ, and vctrl drops back by that step whenever a packet ends, at its own end as at `ref_lost`. The bench logs vctrl's move from its value at the stop as well. In the run of the next paragraph, vctrl moved 50.4 to 52.8 mV from its value at the stop in the three cases that stop in a packet, and 5.1 to 7.5 mV from the level.

The dither cases first ran on the bench's own slow and fast tables, and `fll_dither_slow_10` failed there: the packet table gives that ring's band 3 a gain of 0.97 of a count per count of error, because the table is made for the drawn ring, whose band 3 runs at about 80 MHz/V at ss against the old table's 149 MHz/V. The cases now run on the drawn ring's own tables, and `doc/failures.md` keeps the failure.

In `reference_slowdown` the 300 ps lead stands for gate delay between the reference domain and the sampling flop. The bench makes it by depositing each new Gray value on the monitor's count 300 ps before the reference edge, which the RTL then writes again at the edge. It is a bench stimulus only, with no switch in the logic. In `restart_sweep` the ring is scaled so that its best band counts 64, which makes that band the only right choice of a full search.

The reset test (`benches/logic/reset_tb.sv`) holds reset, releases it off the clock grid, runs a search, a lock, a lost reference, a second reset and a write of FLL, and counts every output bit that is X or Z at any edge of the three clocks from the first reference edge on.

`benches/logic.py --lock-time PARAMS.json --ratio 10` runs the logic from reset around the loop of one corner's parameters and prints `lock_time_us`, or `lock_declared = 0` when lock is not declared within 30 µs.

`benches/logic.py --fll PARAMS.json --ratio 10` (or 8) runs the logic from reset around the loop of one corner's parameters, with their own fallback currents, and FLL written at the start, so that a search runs and the fallback follows on the searched band. It prints `fll_settle_us`, from the rise of `fll_active` to the end of the first window that counts exactly 256 after the last window that counted more than one away, then runs 4096 more reference cycles. A count of one either side can leave the ring nearly two counts off, so the settling is taken from a zero count. Over those 4096 cycles it prints `fll_window_error_pct`, the worst of 100 (cycles / (256 N) - 1) over every run of 256 reference cycles, with cycles the ring's own from the plant's phase, and `fll_mean_error_pct`, the same over all 4096. It exits with 1 when the fallback is not entered within 30 µs of reset, or does not settle within 100 µs of entry. Parameters with no fallback current fail the run, unless `--fll-current A` gives one for both directions. The model bench never passes that option, and prints the figures of both ratios with the suffixes `_n10` and `_n8` and the worse of the two without. A run takes about 5 s.

The tests in `tests/test_logic_*.py` apply three deliberate bugs to a copy of `rtl/` (`tests/cases/logic_*.patch`): an undriven `cal_fail`, which the reset test must see, a search that keeps a bit when the ring is too slow, which must fail a cold start, and a fallback that corrects with the wrong sign, which must fail `fll_force_wait`. The sign-off plants the last two as faults (`search_keeps_slow_bit`, `fll_correction_sign_swapped`), and the logic bench must then fail.

`tests/test_cosim_fll.py` checks the co-simulation wrapper's start in the fallback (`benches/cosim.py`, `fll_start_parameters`). With it, the wrapper gives the logic's flops the state of the fallback just after a window has closed with a chosen count error on a chosen band, and the first packet starts within a few reference cycles. The test runs the wrapper in Icarus alone and counts the divided edges of that packet. As the deposit of `reference_slowdown`, it is a bench stimulus with no switch in the logic.

The stock OpenROAD flow places and routes the logic on sky130hd (`make flow`, with `flow/README.md` for its constraints and corners). To synthesise it alone:

```
yosys -p "read_slang -I rtl rtl/*.sv; synth -top pll_control; check -assert; stat"
```
