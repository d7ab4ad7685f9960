# PLL control logic

`pll_control` starts the PLL, chooses its oscillator band, declares lock, watches the reference and holds the registers. It runs on three clocks: the reference (`ref_clk`), the divided clock from the core (`fb_clk`) and the register clock (`pclk`, 50 MHz). Reset (`rst_n`) is asynchronous and active low, and each clock domain releases it through its own two-flop synchroniser. The core's `reset_b` pin takes the same reset and is not driven by the logic.

| module | clock | function |
|---|---|---|
| `pll_control` | | top level and clock-domain crossings |
| `sequencer` | ref | start-up wait, restarts, cal_fail, bypass and enable order, band and trim pins |
| `band_search` | ref | binary search of the band with the final neighbour comparison, run only while the sequencer is searching |
| `lock_detect` | ref | lock windows, loss of lock and the four-window limit |
| `ref_monitor` | ref, fb | Gray count of reference edges, and hold and `ref_lost` on a missing reference |
| `fb_counter` | fb | Gray counts of divided edges and of pump requests |
| `bus_handshake` | any two | bus transfer by request and acknowledge |
| `gray_sync`, `sync_bit`, `sync_bit_fall`, `reset_sync` | any | synchronisers (`sync_bit_fall` on the falling edge) |
| `pll_registers` | pclk | APB3 registers |

`pump_trim.svh` holds the pump trim of each band as one function with a line a band. The model reads the same file, so keep its form.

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
| `ref_lost` | out | reference lost, straight from its fb-domain flop |
| `locked`, `cal_fail` | out | lock declared, and calibration failed |

Every output comes from a flop except `pready`, which is tied high, `hold`, which is the OR of the sequencer's flop, the monitor's flop and the monitor's pump-request gate, and `bypass`, which selects between the sequencer's flop and the CTRL register's flop (see "Band override, trim and bypass").

## Registers

| address | name | bits | reset |
|---|---|---|---|
| 0x0 | CTRL | 0 enable, 1 five, 2 bypass, 3 restart (write only, reads 0) | 0x03 |
| 0x1 | BAND | 4:0 band value, 7 override enable | 0x00 |
| 0x2 | LOCK | 1:0 lock window (0: 64, 1: 32, 2: 16 reference cycles, 3: 64), 2 trim override enable, 4:3 trim value | 0x00 |
| 0x3 | STATUS | 0 locked, 1 ref_lost, 2 cal_fail, 3 searching (read only) | |
| 0x4 | CODE | 4:0 band in use, the search's choice or the override (read only) | 0x00 |

The register block answers from the third `pclk` edge after reset is released. Read data is registered in the setup phase, so `prdata` is valid in the access phase.

CTRL, BAND and LOCK reach the reference domain together through `bus_handshake`. When the last transfer has been acknowledged and the registers differ from the copy last sent, the `pclk` side takes a new copy and flips its request. The reference domain captures the copy two edges after the request moves, and flips its acknowledge one edge later, once the sequencer's flops hold the new values. The copy holds still from the request to the acknowledge, so a multi-bit value never crosses while it changes. Writes made while a transfer is in flight, or while the reference is stopped or has not yet started, are sent by the next transfer, so every write takes effect and the reference domain always ends on the latest values. Restarts written while a transfer is in flight merge into one restart. A write reaches the pins about 75 ns after its access phase when the reference runs.

Status bits return to `pclk` through two-flop synchronisers, and CODE returns through a second `bus_handshake`.

## Operation

After reset the sequencer raises `enable`, holds `preset` and `hold`, and waits 32 reference cycles (parameter `WAIT_CYCLES`) while the ring's current settles. The band search then sets one bit at a time from band4 down. Each trial waits 8 settling cycles between the band pins and the first counted edge (parameter `SETTLE_CYCLES`), counts divided edges over 64 reference cycles, and keeps its bit while the count is above 64, because the ring is then still too fast. The final code c and its slower neighbour c + 1 are compared at the end. Whichever of the two no trial has counted yet is counted (code 0 when every bit was dropped), and the code whose count is nearer 64 is chosen, with c on a tie. The divided edges are counted in the fb domain in Gray code and read in the reference domain, so every count is within one edge of the true value.

The sequencer then releases `preset` and `hold`. Lock is declared after two windows in a row in which the count is the window length ±1 and no pump request was high at a falling edge of fb. Once locked, a window whose count is off by more than 2, or in which a pump request was seen, clears `locked` and starts a new search.

A new search, with the 32-cycle wait, also follows a change of `five`, a write of restart, a lost reference and the return of `enable`. A CTRL write that leaves `five` unchanged does not restart the loop.

The band search runs only while the sequencer is in its search state. A restart, a write that starts over or moves to the override, and a low `enable` all leave that state, and the search stops at once, so a search can end tracking only when it was started by the current search state and has run every trial.

## Reference loss

The monitor is armed while `locked` is high. The reference domain counts its rising edges in two Gray bits, held in a flop, and one flop on the falling edge of fb samples them. Every decision is taken from that sample and its copy one fb cycle older, both registered, so no two flops ever read the reference's count at different instants. A Gray sample reads either the old or the new count, and two reference edges between samples read as a change, so a reference that runs faster or slower than fb is never mistaken for a lost one.

Two falling edges of fb in a row whose samples show no reference edge since the one before raise `ref_lost`. Each decision takes a whole fb cycle after its sample, because half a cycle does not close at the fastest fb of a search (see `flow/README.md`), so in lock `ref_lost` rises about 3.5 reference periods after the last rising reference edge, within the four periods that the specification allows (3.60 around the behavioural loop in the `reference_loss` case). The pump is held sooner, at the first unanswered divided edge. While the monitor is armed, a pump request that the logic's registered samples of `up` and `down` show high at a falling edge of fb raises `hold` at once, about 1.5 periods after the last reference edge (1.50 in the same case). In lock no request lasts half a period, so only a missing reference edge, or a phase error that the lock detector also counts as a loss of lock, does that. The first falling edge whose sample shows no reference edge keeps `hold` up from then on. Both stay up until the reference domain, clocked again by the returned reference, sees `ref_lost`, starts a new search and disarms the monitor. STATUS keeps a synchronised copy of `ref_lost`.

## Calibration failure

When the search ends at an end code (0 or 31) the loop still tries, and `cal_fail` is set if lock is not declared within four windows. A search that ends at any other code and fails to lock within four windows is repeated once, because the ring may have moved during the first search, and `cal_fail` is set if the repeated search fails too. Under the band override `cal_fail` is set after four windows with no second search. In every case the loop keeps trying after `cal_fail`, so lock can still be declared later, and `cal_fail` clears at the next search.

## Band override, trim and bypass

With the override bit of BAND set, the sequencer skips the wait and the search and tracks at once with the override code, so `preset` and `hold` fall about 75 ns after the write. From reset `preset` stays asserted until that write lands. A new override code, or a loss of lock under the override, restarts tracking without a search.

The pump trim follows the band in use through `pump_trim.svh`. LOCK's trim override replaces it.

When bypass rises, `enable` is held high for 4 more reference cycles (parameter `BYPASS_ENABLE_HOLD`) even if the same write clears enable. The mux moves to the reference on reference edges through two flops and a latch, and it must close its ring side before the ring stops. `locked` falls when `enable` does.

While `ref_lost` is high the reference domain is frozen, so `bypass` then follows the CTRL register's own flop in the pclk domain. A write of bypass = 0 after the reference has stopped therefore reaches the mux at once, and the mux, whose reference side `ref_lost` has already cleared, moves the output to the ring. When the reference returns, `bypass` stays with the register until `ref_lost` has fallen and no transfer is in flight, and only then returns to the sequencer's flop, which by then holds the same value. The pin therefore moves once for a write of bypass, even one made just before the reference returns.

## Verification

`benches/logic.py` runs the self-checking cocotb bench on Icarus, which closes the logic around the behavioural loop of the model (`model/plant.py`), and then the reset test. It prints `failures` (cases that failed, each named on stderr) and `unknown_outputs`. The bench holds 263 cases and takes about 4 minutes, a minute of it in `restart_sweep`. The loop figures of the bench (pump 70 µA, R 15 kΩ, C1 20 pF, C2 0.36 pF, PFD reset 300 ps, divider delay 0.5 ns) are its own inputs, typed from the README, around the ring tables `tests/cases/ring_*.csv`.

| case | what must hold |
|---|---|
| `registers` | reset values, read-back, read-only STATUS, restart reads 0 |
| `cold_start_RING_N` | lock on each ring with N = 10 and 8, a band whose count lies within two edges of the best band's in the ring table, plant phase error within 100 ps over 20 cycles, vctrl off the window's edges |
| `unreachable_slow`, `unreachable_fast` | end code chosen, `cal_fail` set, no lock, the loop still running 3 µs later |
| `end_code_reachable`, `end_code_unreachable` | band 0 chosen; lock without `cal_fail` when band 0 reaches 1.03 GHz, `cal_fail` when it tops out at 0.99 GHz |
| `retry` | a band that stops reaching gets one new search, then `cal_fail` |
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

In `reference_slowdown` the 300 ps lead stands for gate delay between the reference domain and the sampling flop. The bench makes it by depositing each new Gray value on the monitor's count 300 ps before the reference edge, which the RTL then writes again at the edge. It is a bench stimulus only, with no switch in the logic. In `restart_sweep` the ring is scaled so that its best band counts 64, which makes that band the only right choice of a full search.

The reset test (`benches/logic/reset_tb.sv`) holds reset, releases it off the clock grid, runs a search, a lock, a lost reference and a second reset, and counts every output bit that is X or Z at any edge of the three clocks from the first reference edge on.

`benches/logic.py --lock-time PARAMS.json --ratio 10` runs the logic from reset around the loop of one corner's parameters and prints `lock_time_us`, or `lock_declared = 0` when lock is not declared within 30 µs.

The tests in `tests/test_logic_*.py` apply two deliberate bugs to a copy of `rtl/` (`tests/cases/logic_*.patch`): an undriven `cal_fail`, which the reset test must see, and a search that keeps a bit when the ring is too slow, which must fail a cold start. The sign-off plants the second one as a fault (`search_keeps_slow_bit`), and the logic bench must then fail.

The stock OpenROAD flow places and routes the logic on sky130hd (`make flow`, with `flow/README.md` for its constraints and corners). To synthesise it alone:

```
yosys -p "read_slang -I rtl rtl/*.sv; synth -top pll_control; check -assert; stat"
```
