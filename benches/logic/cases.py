"""Self-checking cases of the logic around the behavioural loop."""
from pathlib import Path

import cocotb
from cocotb.triggers import FallingEdge, RisingEdge, Timer
from cocotb.utils import get_sim_time

import case_list
import harness
import inputs
import judge
from harness import BAND, CODE, CTRL, LOCK, PCLK_PERIOD_NS, STATUS, LoopHarness, WindowLog
from model.parameters import read_trim_table

TRIM_TABLE = Path(__file__).resolve().parents[2] / "rtl" / "pump_trim.svh"

LOCK_LIMIT_NS = 12000
SETTLE_AFTER_LOCK_NS = 1000
PHASE_LIMIT_S = 100e-12
PHASE_CYCLES = 20
REF_NS = 10
PCLK_NS = PCLK_PERIOD_NS
SYNC_CYCLES = 10
FAIL_LIMIT_NS = 10000
HANG_CHECK_NS = 3000
LOSS_NS = 300
FLAG_LIMIT_PERIODS = 4
BYPASS_ENABLE_HOLD = 4
RING_STEP = 1.12
WINDOW_16 = 0x02
OVERRIDE = 0x80
SHORT_WINDOWS = 4
SHORT_WINDOW = 16
OVERRIDE_LIMIT_NS = 1000

# Writes of bypass = 0 before the reference returns, in ps, and after it
# (negative), while ref_lost is still up
RETURN_OFFSETS_PS = (10000, 8000, 6000, 4000, 2000, -20000, -40000)

# Reference slowed by 15 % while armed, with the sampling flop's input 300 ps
# ahead, from six starting phases spread over one cycle's slip
SLOW_PERIOD_PS = 11500
SAMPLE_LEAD_PS = 300
SLOW_PHASES = 6
SLOW_WATCH_NS = 2000

# Restart written across the end of a search, in 10 ns steps at two pclk phases
SWEEP_FIRST_NS = -450
SWEEP_LAST_NS = 30
SWEEP_STEP_NS = 10
PCLK_DELAYS_NS = (0, 5)
WAIT, SEARCH, TRACK, FALLBACK = 1, 2, 3, 4
FULL_SEARCH_CYCLES = 5 * (8 + 3 + 64)

# Cases that run longer than the default 60 us of simulated time
TIMEOUTS_US = {"bypass_write_before_return": 200, "reference_slowdown": 200, "restart_sweep": 2500,
               "unreachable_slow": 400, "unreachable_fast": 400, "end_code_unreachable": 400,
               "retry": 400}
FALLBACK_TIMEOUT_US = 300

CTRL_ENABLE, CTRL_FIVE, CTRL_BYPASS, CTRL_RESTART, CTRL_FLL = 0x1, 0x2, 0x4, 0x8, 0x10
STATUS_LOCKED, STATUS_REF_LOST, STATUS_CAL_FAIL, STATUS_SEARCHING = 0x1, 0x2, 0x4, 0x8
STATUS_FLL_ACTIVE, STATUS_OUT_OF_RANGE = 0x10, 0x20


def parameters(ring, supply=None, drawn=False):
    folder = inputs.DRAWN_RING_FOLDER if drawn else inputs.RING_FOLDER
    return inputs.bench_parameters(ring, folder, supply=supply)


def counts_for(params, ratio, ring_scale=1.0):
    return judge.expected_counts(params.ring, ratio, params.vdd / 2, params.f_ref, ring_scale)


def best_code(counts):
    return min(counts, key=lambda code: abs(counts[code] - judge.COUNT_CYCLES))


def first_change(loop, name, level, after_ps):
    for time_ps, value in loop.changes(name, after_ps):
        if value == level:
            return time_ps
    return None


async def start(dut, ring="typical", ratio=10, ring_scale=1.0, supply=None, reference=True,
                fll=False, drawn=False):
    """Reset and start around a ring table; with fll the first write forces the fallback."""
    params = parameters(ring, supply, drawn)
    loop = LoopHarness(dut, params, ratio=ratio, ring_scale=ring_scale,
                       fll_current_a=inputs.FLL_CURRENT_A)
    await loop.start(reference=reference)
    if ratio == 8 or fll:
        await loop.write(CTRL, control_bits(ratio, fll))
    return loop, params


def control_bits(ratio, fll=False):
    return CTRL_ENABLE | (CTRL_FIVE if ratio == 10 else 0) | (CTRL_FLL if fll else 0)


async def check_lock(dut, loop, params, ratio, ring_scale=1.0, since_ps=None):
    """Wait for lock, then judge the band choice and the plant's phase."""
    since_ps = loop.reset_release_ps if since_ps is None else since_ps
    locked_ps = await loop.wait_pin("locked", 1, LOCK_LIMIT_NS)
    assert locked_ps is not None, f"lock not declared within {LOCK_LIMIT_NS} ns"
    band = loop.pins["band"]
    counts = counts_for(params, ratio, ring_scale)
    dut._log.info(f"locked {(locked_ps - since_ps) * 1e-6:.2f} us after start on band {band}, "
                  f"count {counts[band]:.2f} expected, best band {best_code(counts)}")
    assert judge.choice_is_right(band, counts), (
        f"band {band} counts {counts[band]:.2f}, "
        f"{judge.choice_excess(band, counts):.2f} farther from 64 than band {best_code(counts)}")
    assert loop.pins["cal_fail"] == 0, "cal_fail set on a ring that locks"

    # Judge the lock from the plant
    await Timer(SETTLE_AFTER_LOCK_NS, "ns")
    assert loop.pins["locked"] == 1, "locked fell while the loop settled"
    offsets = [offset for _, offset in loop.offsets]
    worst = max(abs(offset) for offset in offsets[-PHASE_CYCLES:])
    assert judge.phase_settled(offsets, PHASE_LIMIT_S, PHASE_CYCLES), (
        f"plant phase error reaches {worst * 1e12:.0f} ps")
    low, high = params.window_v
    assert low + 0.01 < loop.plant.vctrl < high - 0.01, f"vctrl pinned at {loop.plant.vctrl:.3f} V"
    assert await loop.read(CODE) == band, "CODE does not read the band in use"
    status = await loop.read(STATUS)
    assert status == STATUS_LOCKED, f"STATUS reads {status:#04x} in lock"
    return band


# Cases

async def registers(dut):
    """Reset values, read-back and the read-only registers."""
    loop, _ = await start(dut)
    assert await loop.read(CTRL) == CTRL_ENABLE | CTRL_FIVE, "CTRL reset value"
    assert await loop.read(BAND) == 0x00, "BAND reset value"
    assert await loop.read(LOCK) == 0x00, "LOCK reset value"
    assert await loop.read(CODE) == 0x00, "CODE reset value"
    await Timer(200, "ns")
    assert await loop.read(STATUS) == STATUS_SEARCHING, "STATUS does not show the search"
    for address, value in ((LOCK, 0x1e), (LOCK, 0x01), (BAND, 0x1f)):
        await loop.write(address, value)
        assert await loop.read(address) == value, f"register {address} reads back wrongly"
    await loop.write(CTRL, CTRL_ENABLE | CTRL_FIVE | CTRL_RESTART)
    assert await loop.read(CTRL) == CTRL_ENABLE | CTRL_FIVE, "restart does not clear itself"
    await loop.write(CTRL, CTRL_ENABLE | CTRL_FIVE | CTRL_FLL)
    assert await loop.read(CTRL) == CTRL_ENABLE | CTRL_FIVE | CTRL_FLL, "FLL does not read back"
    await loop.write(CTRL, CTRL_ENABLE | CTRL_FIVE)
    await loop.write(STATUS, 0xff)
    taken = await loop.read(STATUS) & (STATUS_LOCKED | STATUS_FLL_ACTIVE | STATUS_OUT_OF_RANGE)
    assert taken == 0, "STATUS took a write"
    assert await loop.read(0xf) == 0x00, "an unmapped address reads non-zero"


async def cold_start(dut, ring, ratio):
    """From reset to lock on each ring table."""
    loop, params = await start(dut, ring, ratio)
    await check_lock(dut, loop, params, ratio)


async def unreachable(dut, direction):
    """A ring that no band brings to the target sets cal_fail, then out_of_range in the fallback, and keeps running."""
    params = parameters("typical")
    low, high = params.window_v
    target = 10 * params.f_ref
    if direction == "fast":
        scale, end = 1.25 * target / params.ring.frequency(31, low), 31
    else:
        scale, end = 0.8 * target / params.ring.frequency(0, high), 0
    loop, _ = await start(dut, "typical", 10, scale)
    windows = watch_fallback(dut, loop)
    failed_ps = await loop.wait_pin("cal_fail", 1, FAIL_LIMIT_NS)
    assert failed_ps is not None, f"cal_fail not set within {FAIL_LIMIT_NS} ns"
    assert loop.pins["band"] == end, f"search ended on band {loop.pins['band']}, not {end}"
    await check_out_of_range(dut, loop, windows, failed_ps, end)


async def check_out_of_range(dut, loop, windows, failed_ps, end):
    """The fallback follows cal_fail at once, runs out of codes at the end code and keeps correcting."""
    entry_ps = await loop.wait_pin("fll_active", 1, SYNC_CYCLES * REF_NS)
    assert entry_ps is not None and entry_ps - failed_ps <= REF_NS * 1000, "no fallback with cal_fail"
    range_ps = await loop.wait_pin("out_of_range", 1, FLL_RANGE_LIMIT_NS)
    dut._log.info(f"windows {window_summary(windows, entry_ps)}")
    assert range_ps is not None, f"out_of_range not set within {FLL_RANGE_LIMIT_NS} ns of entry"
    dut._log.info(f"out_of_range {(range_ps - entry_ps) * 1e-6:.2f} us after entry")
    assert loop.pins["band"] == end and not loop.changes("band", entry_ps), "the band left its end code"
    assert first_change(loop, "locked", 1, loop.origin_ps) is None, "lock declared on a ring that cannot reach the target"

    # Nothing may hang: the corrections go on and the registers still answer
    assert await wait_packet(loop, range_ps, FLL_PACKET_LIMIT_NS) is not None, "no correction after out_of_range"
    await Timer(HANG_CHECK_NS, "ns")
    assert loop.pins["cal_fail"] == 1 and loop.pins["locked"] == 0, "cal_fail or locked moved"
    assert loop.pins["fll_active"] == 1 and loop.pins["out_of_range"] == 1, "the fallback was left"
    assert loop.pins["preset"] == 0 and loop.pins["hold"] == 1, "preset high or hold low in the fallback"
    status = await loop.read(STATUS)
    expected = STATUS_CAL_FAIL | STATUS_FLL_ACTIVE | STATUS_OUT_OF_RANGE
    assert status == expected, f"STATUS reads {status:#04x}, not {expected:#04x}"


async def end_code(dut, reachable):
    """A search that ends at band 0 still tries, and fails into the fallback only when the band cannot reach."""
    params = parameters("typical")
    high = params.window_v[1]
    top = (1.03 if reachable else 0.99) * 10 * params.f_ref
    scale = top / params.ring.frequency(0, high)
    loop, _ = await start(dut, "typical", 10, scale)
    windows = watch_fallback(dut, loop)
    if reachable:
        band = await check_lock(dut, loop, params, 10, scale)
        assert band == 0, f"search ended on band {band}, not 0"
        assert first_change(loop, "fll_active", 1, loop.origin_ps) is None, "fallback on a band that locks"
    else:
        failed_ps = await loop.wait_pin("cal_fail", 1, FAIL_LIMIT_NS)
        assert failed_ps is not None, f"cal_fail not set within {FAIL_LIMIT_NS} ns"
        assert loop.pins["band"] == 0, f"search ended on band {loop.pins['band']}, not 0"
        await check_out_of_range(dut, loop, windows, failed_ps, 0)


async def offset_sweep(dut, ratio, point):
    """Offsets of the slow ring across one band step."""
    params = parameters("slow")
    counts = counts_for(params, ratio)
    code = min(best_code(counts), 30)
    step = counts[code] / counts[code + 1]
    scale = step ** (point / case_list.SWEEP_POINTS)
    dut._log.info(f"ring scaled by {scale:.4f}, band {code} to {code + 1} step {100 * (step - 1):.2f} %")
    loop, _ = await start(dut, "slow", ratio, scale)
    await check_lock(dut, loop, params, ratio, scale)


async def retry(dut):
    """A band that stops reaching after the search gets one new search, then cal_fail and the fallback."""
    loop, params = await start(dut, "slow", 8)
    windows = watch_fallback(dut, loop)
    states = StateLog(dut)
    scale = 1.0
    for attempt in (1, 2):
        release_ps = await loop.wait_pin("preset", 0, LOCK_LIMIT_NS)
        assert release_ps is not None, f"search {attempt} did not end"
        assert loop.pins["band"] not in (0, 31), f"search {attempt} ended on band {loop.pins['band']}"
        scale *= RING_STEP
        loop.set_ring_scale(scale)
        if attempt == 1:
            again_ps = await loop.wait_pin("preset", 1, FAIL_LIMIT_NS)
            assert again_ps is not None, "no new search after four windows without lock"
            assert loop.pins["cal_fail"] == 0, "cal_fail set before the new search"
            dut._log.info(f"new search {(again_ps - release_ps) * 1e-6:.2f} us after the release")
        else:
            failed_ps = await loop.wait_pin("cal_fail", 1, FAIL_LIMIT_NS)
            assert failed_ps is not None, "cal_fail not set after the second search"
            dut._log.info(f"cal_fail {(failed_ps - release_ps) * 1e-6:.2f} us after the second release")
    assert first_change(loop, "locked", 1, loop.origin_ps) is None, "lock declared on a band that cannot reach"

    # The fallback follows at once and steps bands until the count is within one
    entry_ps = await loop.wait_pin("fll_active", 1, SYNC_CYCLES * REF_NS)
    assert entry_ps is not None and entry_ps - failed_ps <= REF_NS * 1000, "no fallback with cal_fail"
    settled = await wait_settled(loop, windows, entry_ps, FLL_RANGE_LIMIT_NS)
    dut._log.info(f"windows {window_summary(windows, entry_ps)}")
    assert settled is not None, f"no window within one count {FLL_RANGE_LIMIT_NS} ns after entry"
    dut._log.info(f"settled {(settled['end_ps'] - entry_ps) * 1e-6:.2f} us after entry, "
                  f"on band {settled['band']}")
    assert not [state for time_ps, state in states.entries if time_ps > release_ps and state in (WAIT, SEARCH)], (
        "a third search started")
    assert loop.pins["cal_fail"] == 1, "cal_fail cleared in the fallback"


async def ring_sweep(dut, ratio, scale):
    """The typical ring scaled from 0.75 to 1.3 times, in the slow corner's window."""
    loop, params = await start(dut, "typical", ratio, scale, supply="slow")
    await check_lock(dut, loop, params, ratio, scale)


async def reference_loss(dut):
    """Hold and flag on a lost reference, and a new search when it returns."""
    loop, params = await start(dut)
    await check_lock(dut, loop, params, 10)
    last_ps = loop.stop_reference()
    vctrl = loop.plant.vctrl
    await Timer(LOSS_NS, "ns")

    hold_ps = first_change(loop, "hold", 1, last_ps)
    flag_ps = first_change(loop, "ref_lost", 1, last_ps)
    assert hold_ps is not None and flag_ps is not None, "hold or ref_lost never rose"
    hold_periods = (hold_ps - last_ps) / (REF_NS * 1000)
    flag_periods = (flag_ps - last_ps) / (REF_NS * 1000)
    dut._log.info(f"hold at {hold_periods:.2f} and ref_lost at {flag_periods:.2f} periods, "
                  f"vctrl moved {1e3 * (loop.plant.vctrl - vctrl):.1f} mV")
    assert 1.0 < hold_periods < 2.0, f"hold at {hold_periods:.2f} periods, not at the first unanswered edge"
    assert 3.0 < flag_periods < FLAG_LIMIT_PERIODS, f"ref_lost at {flag_periods:.2f} periods"
    assert len(loop.changes("ref_lost", last_ps)) == 1, "ref_lost did not stay up"
    assert len(loop.changes("hold", last_ps)) == 1, "hold did not stay up"
    assert abs(loop.plant.vctrl - vctrl) < 0.05, "vctrl drifted while held"
    assert await loop.read(STATUS) & STATUS_REF_LOST, "STATUS does not show ref_lost"

    # Restart the search on the reference's return
    return_ps = loop.now_ps()
    loop.start_reference()
    preset_ps = await loop.wait_pin("preset", 1, SYNC_CYCLES * REF_NS)
    assert preset_ps is not None, "no new search when the reference returned"
    cleared_ps = await loop.wait_pin("ref_lost", 0, 2 * SYNC_CYCLES * REF_NS)
    assert cleared_ps is not None, "ref_lost stayed up after the reference returned"
    await check_lock(dut, loop, params, 10, since_ps=return_ps)


async def frequency_jump(dut):
    """A reference that jumps beyond the band's reach clears locked."""
    loop, params = await start(dut)
    band = await check_lock(dut, loop, params, 10)
    jump_ps = loop.now_ps()
    loop.set_reference_period(8700)
    lost_ps = await loop.wait_pin("locked", 0, 3000)
    assert lost_ps is not None, "locked stayed up after the reference jumped by 15 %"
    dut._log.info(f"locked cleared {(lost_ps - jump_ps) * 1e-3:.0f} ns after the jump on band {band}")
    assert await loop.wait_pin("preset", 1, 100) is not None, "no new search after the loss"


async def write_five(dut):
    """A write of five while locked starts a new search at N = 8."""
    loop, params = await start(dut)
    await check_lock(dut, loop, params, 10)
    write_ps = loop.now_ps()
    await loop.write(CTRL, CTRL_ENABLE)
    lost_ps = await loop.wait_pin("locked", 0, SYNC_CYCLES * REF_NS)
    assert lost_ps is not None, "locked stayed up after five was written"
    assert loop.pins["five"] == 0 and loop.pins["preset"] == 1, "five or preset did not follow"
    await check_lock(dut, loop, params, 8, since_ps=write_ps)


async def write_restart(dut):
    """A write of restart while locked starts a new search."""
    loop, params = await start(dut)
    band = await check_lock(dut, loop, params, 10)
    write_ps = loop.now_ps()
    await loop.write(CTRL, CTRL_ENABLE | CTRL_FIVE | CTRL_RESTART)
    lost_ps = await loop.wait_pin("locked", 0, SYNC_CYCLES * REF_NS)
    assert lost_ps is not None, "locked stayed up after restart was written"
    assert loop.pins["preset"] == 1, "preset not asserted for the new search"
    again = await check_lock(dut, loop, params, 10, since_ps=write_ps)
    assert again == band, f"new search chose band {again}, not {band}"


async def reset_mid_search(dut):
    """An asynchronous reset in the middle of the search."""
    loop, params = await start(dut)
    await Timer(2000, "ns")
    assert await loop.read(STATUS) == STATUS_SEARCHING, "not searching at 2 us"
    loop.dut.rst_n.value = 0
    await Timer(10370, "ps")
    expected = {"locked": 0, "preset": 1, "hold": 1, "enable": 0, "cal_fail": 0, "band": 16}
    wrong = {name: loop.pins[name] for name, value in expected.items() if loop.pins[name] != value}
    assert not wrong, f"pins during reset: {wrong}"
    await Timer(20, "ns")
    loop.dut.rst_n.value = 1
    loop.reset_release_ps = loop.now_ps()
    await check_lock(dut, loop, params, 10)


async def band_override(dut):
    """The band override skips the wait and the search; LOCK's trim override replaces the table."""
    loop, params = await start(dut)
    code = best_code(counts_for(params, 10))
    await loop.write(LOCK, 0x02)
    write_ps = loop.now_ps()
    await loop.write(BAND, 0x80 | code)
    access_ps = loop.now_ps()
    released_ps = await loop.wait_pin("preset", 0, SYNC_CYCLES * REF_NS)
    assert released_ps is not None, "preset still asserted after the override"
    dut._log.info(f"preset fell {(released_ps - access_ps) * 1e-3:.1f} ns after the access phase")
    assert loop.pins["band"] == code, f"band {loop.pins['band']} under the override of {code}"
    locked_ps = await loop.wait_pin("locked", 1, 2000)
    assert locked_ps is not None, "no lock within 2 us of the override"
    dut._log.info(f"locked {(locked_ps - write_ps) * 1e-6:.2f} us after the override")
    assert all(value == code for _, value in loop.changes("band", released_ps)), "band moved under the override"
    assert not loop.changes("preset", released_ps), "preset moved under the override"
    assert await loop.read(CODE) == code, "CODE does not read the override"
    assert await loop.read(STATUS) == STATUS_LOCKED, "STATUS not locked under the override"

    # Replace the table's trim, then return to it
    table = read_trim_table(TRIM_TABLE)
    assert loop.pins["trim"] == table[code], "trim does not follow the table"
    override = (table[code] + 2) % 4
    await loop.write(LOCK, 0x02 | 0x04 | override << 3)
    await Timer(SYNC_CYCLES * REF_NS, "ns")
    assert loop.pins["trim"] == override, f"trim {loop.pins['trim']} under the override of {override}"
    await loop.write(LOCK, 0x02)
    await Timer(SYNC_CYCLES * REF_NS, "ns")
    assert loop.pins["trim"] == table[code], "trim did not return to the table"


async def bypass_enable(dut):
    """bypass written with enable low keeps the ring on for the counted cycles."""
    loop, params = await start(dut)
    await check_lock(dut, loop, params, 10)
    write_ps = loop.now_ps()
    await loop.write(CTRL, CTRL_FIVE | CTRL_BYPASS)
    await Timer(SYNC_CYCLES * REF_NS, "ns")
    bypass_ps = first_change(loop, "bypass", 1, write_ps)
    off_ps = first_change(loop, "enable", 0, write_ps)
    assert bypass_ps is not None and off_ps is not None, "bypass did not rise or enable did not fall"
    cycles = sum(1 for edge in loop.ref_edges_ps if bypass_ps < edge <= off_ps)
    dut._log.info(f"enable fell {cycles} reference cycles after bypass rose")
    assert cycles == BYPASS_ENABLE_HOLD, f"enable fell {cycles} cycles after bypass, not {BYPASS_ENABLE_HOLD}"
    await Timer(SYNC_CYCLES * REF_NS, "ns")
    lost_ps = first_change(loop, "locked", 0, write_ps)
    assert lost_ps is not None and lost_ps >= off_ps, "locked fell before enable"

    # Run the loop again behind the mux, then leave bypass with enable held high
    start_ps = loop.now_ps()
    await loop.write(CTRL, CTRL_ENABLE | CTRL_FIVE | CTRL_BYPASS)
    await check_lock(dut, loop, params, 10, since_ps=start_ps)
    leave_ps = loop.now_ps()
    await loop.write(CTRL, CTRL_ENABLE | CTRL_FIVE)
    await Timer(SYNC_CYCLES * REF_NS, "ns")
    assert loop.pins["bypass"] == 0, "bypass did not fall"
    assert not loop.changes("enable", leave_ps), "enable moved when bypass fell"
    assert loop.pins["locked"] == 1, "leaving bypass cleared locked"



async def bypass_reference_lost(dut):
    """A write of bypass = 0 reaches the pin while the reference is lost."""
    loop, params = await start(dut)
    await check_lock(dut, loop, params, 10)
    await loop.write(CTRL, CTRL_ENABLE | CTRL_FIVE | CTRL_BYPASS)
    assert await loop.wait_pin("bypass", 1, SYNC_CYCLES * REF_NS) is not None, "bypass did not rise"
    last_ps = loop.stop_reference()
    await Timer(LOSS_NS, "ns")
    assert first_change(loop, "ref_lost", 1, last_ps) is not None, "ref_lost never rose"
    assert loop.pins["bypass"] == 1, "bypass left the register's value when the reference stopped"

    # Leave bypass with the reference still stopped
    write_ps = loop.now_ps()
    await loop.write(CTRL, CTRL_ENABLE | CTRL_FIVE)
    fall_ps = await loop.wait_pin("bypass", 0, 100)
    assert fall_ps is not None, "bypass stayed high without a reference"
    dut._log.info(f"bypass fell {(fall_ps - write_ps) * 1e-3:.0f} ns after the write")

    # Return to the sequencer's copy without a glitch
    return_ps = loop.now_ps()
    loop.start_reference()
    assert await loop.wait_pin("ref_lost", 0, 2 * SYNC_CYCLES * REF_NS) is not None, "ref_lost stayed up"
    assert not loop.changes("bypass", return_ps), "bypass moved when the reference returned"

async def writes_before_reference(dut):
    """LOCK and BAND written before the reference starts both take effect."""
    loop, _ = await start(dut, reference=False)
    await loop.write(LOCK, WINDOW_16)
    await loop.write(BAND, OVERRIDE | 5)
    await Timer(200, "ns")
    assert not loop.ref_edges_ps, "the reference ran before it was started"
    start_ps = loop.now_ps()
    loop.start_reference()

    # The override skips the search, and the short window ends the first attempt early
    released_ps = await loop.wait_pin("preset", 0, 2 * SYNC_CYCLES * REF_NS)
    assert released_ps is not None, "preset still asserted, so the override was lost"
    dut._log.info(f"preset fell {(released_ps - start_ps) * 1e-3:.0f} ns after the reference started")
    bands = {value for _, value in loop.changes("band", start_ps)}
    assert bands <= {5}, f"band took {sorted(bands)}, so a search ran"
    assert loop.pins["band"] == 5, f"band {loop.pins['band']} under the override of 5"
    limit_ns = (SHORT_WINDOWS * SHORT_WINDOW + SYNC_CYCLES) * REF_NS
    locked_ps = await loop.wait_pin("locked", 1, limit_ns)
    failed_ps = first_change(loop, "cal_fail", 1, released_ps)
    ended = [time for time in (locked_ps, failed_ps) if time is not None]
    assert ended, f"neither locked nor cal_fail within {limit_ns} ns, so the window is not 16 cycles"
    dut._log.info(f"{'locked' if locked_ps else 'cal_fail'} {(min(ended) - released_ps) * 1e-3:.0f} ns "
                  "after the release")
    assert int(dut.detect.length.value) == SHORT_WINDOW, "the lock window is not 16 cycles"
    assert await loop.read(CODE) == 5, "CODE does not read the override"


async def writes_while_reference_lost(dut):
    """Two writes while the reference is lost in bypass both take effect on its return."""
    loop, params = await start(dut)
    band = await check_lock(dut, loop, params, 10)
    await loop.write(CTRL, CTRL_ENABLE | CTRL_FIVE | CTRL_BYPASS)
    assert await loop.wait_pin("bypass", 1, 2 * SYNC_CYCLES * REF_NS) is not None, "bypass did not rise"
    last_ps = loop.stop_reference()
    await Timer(LOSS_NS, "ns")
    assert first_change(loop, "ref_lost", 1, last_ps) is not None, "ref_lost never rose"

    # Replace the window and the trim, then override the band
    table = read_trim_table(TRIM_TABLE)
    trim = (table[band] + 2) % 4
    await loop.write(LOCK, WINDOW_16 | 0x04 | trim << 3)
    await loop.write(BAND, OVERRIDE | band)
    await Timer(100, "ns")
    return_ps = loop.now_ps()
    loop.start_reference()

    # The first transfer carries the LOCK write alone, so the wait may start
    # before the second one brings the override
    deadline_ps = return_ps + OVERRIDE_LIMIT_NS * 1000
    while loop.now_ps() < deadline_ps and first_change(loop, "preset", 0, return_ps) is None:
        await Timer(REF_NS, "ns")
    released_ps = first_change(loop, "preset", 0, return_ps)
    assert released_ps is not None, "preset still asserted, so the override was lost and a search runs"
    dut._log.info(f"preset fell {(released_ps - return_ps) * 1e-3:.0f} ns after the reference returned")
    await Timer(SYNC_CYCLES * REF_NS, "ns")
    bands = {value for _, value in loop.changes("band", return_ps)}
    assert bands <= {16, band}, f"band took {sorted(bands)}, so a search ran"
    assert loop.pins["band"] == band and loop.pins["preset"] == 0, "not tracking the override"
    assert loop.pins["trim"] == trim, f"trim {loop.pins['trim']}, so the LOCK write was lost"
    assert int(dut.detect.length.value) == SHORT_WINDOW, "the lock window is not 16 cycles"
    assert await loop.read(CODE) == band, "CODE does not read the override"


async def bypass_write_before_return(dut):
    """A write of bypass = 0 just before the reference returns moves the pin once."""
    loop, params = await start(dut)
    code = best_code(counts_for(params, 10))
    await loop.write(LOCK, WINDOW_16)
    await loop.write(BAND, OVERRIDE | code)
    misses = []
    for offset_ps in RETURN_OFFSETS_PS:
        assert await loop.wait_pin("locked", 1, LOCK_LIMIT_NS) is not None, "no lock under the override"
        await loop.write(CTRL, CTRL_ENABLE | CTRL_FIVE | CTRL_BYPASS)
        assert await loop.wait_pin("bypass", 1, 2 * SYNC_CYCLES * REF_NS) is not None, "bypass did not rise"
        last_ps = loop.stop_reference()
        await Timer(LOSS_NS, "ns")
        assert first_change(loop, "ref_lost", 1, last_ps) is not None, "ref_lost never rose"

        # Let the reference return offset_ps after the write's access phase
        await FallingEdge(dut.pclk)
        write_ps = loop.now_ps()
        access_ps = write_ps + PCLK_NS * 1000 // 2 + 2 * PCLK_NS * 1000
        loop.start_reference(access_ps + offset_ps)
        await loop.write(CTRL, CTRL_ENABLE | CTRL_FIVE)
        assert loop.now_ps() == access_ps, f"the write landed at {loop.now_ps()} ps, not {access_ps} ps"
        assert await loop.wait_pin("ref_lost", 0, 3 * SYNC_CYCLES * REF_NS) is not None, "ref_lost stayed up"
        await Timer(5 * SYNC_CYCLES * REF_NS, "ns")
        moves = loop.changes("bypass", write_ps)
        when = f"{abs(offset_ps) / 1000:.0f} ns {'before' if offset_ps > 0 else 'after'} the return"
        dut._log.info(f"write {when}: bypass moves {moves}")
        if [value for _, value in moves] != [0]:
            misses.append(f"write {when}: {[value for _, value in moves]}")
    assert not misses, "bypass did not move exactly once to 0: " + "; ".join(misses)


async def reference_slowdown(dut):
    """A reference slowed by 15 % while armed never raises ref_lost."""
    loop, params = await start(dut)
    loop.sample_lead_ps = SAMPLE_LEAD_PS
    raised = []
    for phase in range(SLOW_PHASES):
        loop.set_reference_period(REF_NS * 1000)
        await check_lock(dut, loop, params, 10, since_ps=loop.now_ps())

        # Step at the start of a lock window, so the monitor stays armed for it
        while int(dut.detect.cycles.value) != 0:
            await RisingEdge(dut.ref_clk)
        await RisingEdge(dut.ref_clk)
        delay_ps = phase * (SLOW_PERIOD_PS - REF_NS * 1000) // SLOW_PHASES
        step_ps = loop.now_ps()
        loop.step_reference(SLOW_PERIOD_PS, delay_ps)
        lost_ps = await loop.wait_pin("locked", 0, SLOW_WATCH_NS)
        assert lost_ps is not None, "locked stayed up after the reference slowed"
        await Timer(SLOW_WATCH_NS, "ns")
        armed = sum(1 for edge in loop.ref_edges_ps if step_ps < edge <= lost_ps)
        flags = loop.changes("ref_lost", step_ps)
        holds = sum(1 for _, value in loop.changes("hold", step_ps) if value == 1)
        dut._log.info(f"phase {phase} ({delay_ps} ps): armed for {armed} reference edges, "
                      f"{holds} hold pulses, ref_lost moves {flags}")
        if flags:
            raised.append(f"phase {phase} at {(flags[0][0] - step_ps) * 1e-3:.0f} ns")
    assert not raised, "ref_lost rose with the reference running: " + "; ".join(raised)


class StateLog:
    """The sequencer's state at every reference edge, with its band pins."""

    def __init__(self, dut):
        self.dut = dut
        self.entries = []
        cocotb.start_soon(self._run())

    async def _run(self):
        last = None
        while True:
            await RisingEdge(self.dut.ref_clk)
            await Timer(1, "ps")
            state = int(self.dut.control.state.value)
            if state != last:
                self.entries.append((int(get_sim_time("ps")), state))
                last = state

    def searches(self, after_ps):
        """(start, end, next state) of every search that starts after a time."""
        found = []
        for (start, state), (end, following) in zip(self.entries, self.entries[1:]):
            if state == SEARCH and start > after_ps:
                found.append((start, end, following))
        return found


async def reset_and_search(loop, pclk_grid_ps, search_ps, offset_ns):
    """Reset and release on the reference grid; return the release and the restart's pclk edge.

    The restart's edge is the first pclk edge at or after offset_ns from the
    search's end, which the release moves by a reference period to bring
    within 10 ns of it.
    """
    dut = loop.dut
    dut.rst_n.value = 0
    await Timer(40, "ns")
    await RisingEdge(dut.ref_clk)
    release_ps = loop.now_ps() + 2300
    period_ps = PCLK_NS * 1000
    target_ps = release_ps + search_ps + offset_ns * 1000
    write_ps = pclk_grid_ps + -(-(target_ps - pclk_grid_ps) // period_ps) * period_ps
    if write_ps - target_ps >= REF_NS * 1000:
        release_ps += REF_NS * 1000
        target_ps += REF_NS * 1000
        write_ps = pclk_grid_ps + -(-(target_ps - pclk_grid_ps) // period_ps) * period_ps
    await Timer(release_ps - loop.now_ps(), "ps")
    dut.rst_n.value = 1
    loop.reset_release_ps = release_ps
    return release_ps, write_ps


async def restart_sweep(dut):
    """A restart across the end of a search: every point runs a full search and chooses the same code."""
    # Scale the ring so that one band counts 64 and its neighbours lie
    # several counts away, so that every full search must choose it
    params = parameters("typical")
    counts = counts_for(params, 10)
    scale = judge.COUNT_CYCLES / counts[best_code(counts)]
    loop, _ = await start(dut, ring_scale=scale)
    states = StateLog(dut)
    misses = []
    points = 0
    for delay_ns in PCLK_DELAYS_NS:
        await loop.shift_pclk(delay_ns)
        await RisingEdge(dut.pclk)
        pclk_grid_ps = loop.now_ps()

        # Time a search from reset without a restart
        release_ps, _ = await reset_and_search(loop, pclk_grid_ps, 0, 0)
        assert await loop.wait_pin("preset", 0, LOCK_LIMIT_NS) is not None, "the search did not end"
        (start_ps, end_ps, _), = states.searches(release_ps)
        code = loop.pins["band"]
        search_ps = end_ps - release_ps
        length_ps = end_ps - start_ps
        dut._log.info(f"pclk delayed {delay_ns} ns: search of {length_ps // (REF_NS * 1000)} cycles "
                      f"ends {search_ps * 1e-6:.3f} us after the release on band {code}")

        for offset_ns in range(SWEEP_FIRST_NS, SWEEP_LAST_NS + 1, SWEEP_STEP_NS):
            release_ps, write_ps = await reset_and_search(loop, pclk_grid_ps, search_ps, offset_ns)
            await Timer(write_ps - loop.now_ps() - 2 * PCLK_NS * 1000 - 5000, "ps")
            await loop.write(CTRL, CTRL_ENABLE | CTRL_FIVE | CTRL_RESTART)
            assert loop.now_ps() == write_ps, f"restart landed at {loop.now_ps()} ps, not {write_ps} ps"
            await Timer(search_ps + 1000 * 1000, "ps")
            points += 1

            # Judge every search since the release
            offset = (write_ps - release_ps - search_ps) / 1000
            tracked = [(start, end) for start, end, following in states.searches(release_ps)
                       if following == TRACK]
            problems = [f"a search of {(end - start) // (REF_NS * 1000)} cycles ended in tracking"
                        for start, end in tracked
                        if end - start < FULL_SEARCH_CYCLES * REF_NS * 1000]
            if not any(start > write_ps for start, _ in tracked):
                problems.append("no full search after the restart")
            if states.entries[-1][1] != TRACK:
                problems.append(f"state {states.entries[-1][1]} at the end")
            if loop.pins["band"] != code:
                problems.append(f"band {loop.pins['band']}, not {code}")
            if loop.pins["cal_fail"]:
                problems.append("cal_fail set")
            if problems:
                misses.append(f"pclk {delay_ns} ns, restart {offset:.0f} ns from the end: " + ", ".join(problems))
                dut._log.info(misses[-1])
    dut._log.info(f"{points} restarts, {len(misses)} went wrong")
    assert not misses, f"{len(misses)} of {points} restarts went wrong: " + "; ".join(misses)


# Fallback

FLL_COUNT_STATE = harness.FLL_COUNT_STATE
FLL_WINDOW = harness.FLL_WINDOW
FLL_SETTLE_LIMIT_NS = 100000
FLL_RANGE_LIMIT_NS = 250000
FLL_ENTRY_CYCLES = 4
FLL_PACKET_LIMIT_NS = 30000
FLL_OUT_OF_REACH = 1.15
FLL_RING_JUMP = 1.03
FLL_SHORTEST_STOP = 6
FLL_HOLD_WINDOWS = 4
FLL_GROWTH = 2
STOP_SHARE = 3
MIDDLE_CYCLE = FLL_WINDOW // 2
DITHER_PS = REF_NS * 1000 // 2
DITHER_SPAN = 64
DITHER_SEED = 7
DITHER_WINDOWS = 12
JOLT_PS = 6000
STEADY_NS = (16 * 64 + 64) * REF_NS


def watch_fallback(dut, loop):
    """Follow the fallback's own flags as pins, and log its windows."""
    loop.follow("fll_active", dut.control.fll_run)
    loop.follow("out_of_range", dut.fallback.out_of_range)
    loop.follow("monitor_hold", dut.monitor_hold)
    loop.follow("fll_bit", dut.cfg_fll)
    return WindowLog(dut)


def state_at(states, time_ps):
    """The sequencer's state at a time, from its log."""
    before = [state for entry_ps, state in states.entries if entry_ps <= time_ps + 1]
    return before[-1] if before else None


def packet_rise(loop, after_ps):
    """First rise of either fallback pin after a time."""
    rises = [time_ps for name in ("fll_up", "fll_down")
             for time_ps, value in loop.changes(name, after_ps) if value == 1]
    return min(rises) if rises else None


async def wait_packet(loop, after_ps, limit_ns):
    deadline = loop.now_ps() + limit_ns * 1000
    while packet_rise(loop, after_ps) is None:
        if loop.now_ps() >= deadline:
            return None
        await Timer(10, "ns")
    return packet_rise(loop, after_ps)


async def wait_settled(loop, windows, since_ps, limit_ns, give_up=None):
    """The first window after since_ps whose count is within one of 256.

    Returns None after limit_ns, or at once when give_up() turns true. Fails
    at once when the count runs away on one band (see check_growth).
    """
    deadline = loop.now_ps() + limit_ns * 1000
    while True:
        closed = windows.after(since_ps)
        check_growth(closed)
        for window in closed:
            if abs(window["error"]) <= 1:
                return window
        if loop.now_ps() >= deadline or (give_up is not None and give_up()):
            return None
        await Timer(100, "ns")


def check_growth(closed):
    """Fail when the count runs away on one band.

    Each correction leaves the ring nearer the target, and a count lies within
    two of the ring's own, dither included. So a working loop's count never
    grows by more than two to five or more between two windows of one band.
    """
    for before, after in zip(closed, closed[1:]):
        if before["band"] != after["band"]:
            continue
        grown = abs(after["error"]) - abs(before["error"])
        assert not (grown > FLL_GROWTH and abs(after["error"]) > 2 * FLL_GROWTH), (
            f"the count error grew from {before['error']:+d} to {after['error']:+d} on band {after['band']}")


def window_summary(windows, since_ps):
    return ", ".join(f"{window['error']:+d} (band {window['band']})" for window in windows.after(since_ps))


async def check_fallback(dut, loop, windows, params, ratio, ring_scale=1.0, since_ps=None,
                         states=None, searched=True, hold_windows=None):
    """Wait for the fallback after a completed search, then for a window within one count.

    The count must then stay within one for hold_windows more windows
    (FLL_HOLD_WINDOWS unless given) on the same band. Returns the time of entry and the settling window.
    """
    since_ps = loop.reset_release_ps if since_ps is None else since_ps
    entry_ps = await loop.wait_pin("fll_active", 1, LOCK_LIMIT_NS)
    assert entry_ps is not None, f"the fallback was not entered within {LOCK_LIMIT_NS} ns"
    band = loop.pins["band"]
    if searched:
        counts = counts_for(params, ratio, ring_scale)
        assert judge.choice_is_right(band, counts), (
            f"fallback entered on band {band}, {judge.choice_excess(band, counts):.2f} farther "
            f"from 64 than band {best_code(counts)}")
    if states is not None:
        entered = [(start, end) for start, end, following in states.searches(since_ps)
                   if following == FALLBACK and end <= entry_ps + REF_NS * 1000]
        assert entered, "the fallback did not follow a search"
        start_ps, end_ps = entered[-1]
        assert end_ps - start_ps >= FULL_SEARCH_CYCLES * REF_NS * 1000, (
            f"the fallback followed a search of {(end_ps - start_ps) // (REF_NS * 1000)} cycles")
    await Timer(SYNC_CYCLES * REF_NS, "ns")
    status = await loop.read(STATUS)
    assert status & (STATUS_FLL_ACTIVE | STATUS_LOCKED | STATUS_SEARCHING) == STATUS_FLL_ACTIVE, (
        f"STATUS reads {status:#04x} in the fallback")
    assert loop.pins["hold"] == 1 and loop.pins["preset"] == 0, "hold low or preset high in the fallback"

    settled = await wait_settled(loop, windows, entry_ps, FLL_SETTLE_LIMIT_NS)
    dut._log.info(f"fallback entered on band {band} {(entry_ps - since_ps) * 1e-6:.2f} us after start, "
                  f"windows {window_summary(windows, entry_ps)}")
    assert settled is not None, f"no window within one count {FLL_SETTLE_LIMIT_NS} ns after entry"
    dut._log.info(f"settled {(settled['end_ps'] - entry_ps) * 1e-6:.2f} us after entry on band "
                  f"{settled['band']}")
    hold_windows = FLL_HOLD_WINDOWS if hold_windows is None else hold_windows
    await wait_windows(loop, windows, settled["end_ps"], hold_windows)
    later = [window["error"] for window in windows.after(settled["end_ps"])][:hold_windows]
    assert all(abs(error) <= 1 for error in later), f"the count left one of 256 after settling: {later}"
    assert not loop.changes("band", settled["end_ps"]), "the band moved after settling"
    assert first_change(loop, "locked", 1, entry_ps) is None, "locked rose in the fallback"
    assert first_change(loop, "hold", 0, entry_ps) is None, "hold fell in the fallback"
    return entry_ps, settled


async def wait_windows(loop, windows, since_ps, count):
    """Wait until count windows have closed after since_ps."""
    deadline = loop.now_ps() + FLL_SETTLE_LIMIT_NS * 1000
    while len(windows.after(since_ps)) < count:
        assert loop.now_ps() < deadline, "the fallback stopped closing windows"
        await Timer(1000, "ns")


async def fll_force(dut, phase):
    """FLL written during the wait, in a search or while tracking: a full search, then the fallback settles."""
    loop, params = await start(dut)
    windows = watch_fallback(dut, loop)
    states = StateLog(dut)
    band = None
    if phase == "search":
        await Timer(2000, "ns")
    elif phase == "tracking":
        band = await check_lock(dut, loop, params, 10)
    write_ps = loop.now_ps()
    await loop.write(CTRL, control_bits(10, fll=True))
    landed_ps = await loop.wait_pin("fll_bit", 1, SYNC_CYCLES * REF_NS)
    assert landed_ps is not None, "the FLL bit did not reach the reference domain"
    state = state_at(states, landed_ps)
    expected = {"wait": WAIT, "search": SEARCH, "tracking": TRACK}[phase]
    assert state == expected, f"the write landed in state {state}, not {expected}"

    if phase == "tracking":
        entry_ps = await loop.wait_pin("fll_active", 1, SYNC_CYCLES * REF_NS)
        assert entry_ps is not None, "the fallback was not entered from tracking"
        cycles = (entry_ps - landed_ps) / (REF_NS * 1000)
        dut._log.info(f"entered {cycles:.1f} reference cycles after the write landed")
        assert cycles <= FLL_ENTRY_CYCLES, f"entry took {cycles:.1f} cycles"
        assert loop.pins["band"] == band, f"band moved from {band} to {loop.pins['band']} at entry"
        assert not states.searches(write_ps), "a search ran before the fallback"
        await check_fallback(dut, loop, windows, params, 10, since_ps=write_ps, searched=False)
    else:
        await check_fallback(dut, loop, windows, params, 10, states=states)
        (start_ps, _, _), = [entry for entry in states.searches(loop.reset_release_ps)
                             if entry[2] == FALLBACK]
        if phase == "search":
            assert start_ps < landed_ps, "the search that the write met did not run to its end"
        else:
            assert start_ps > landed_ps, "the search started before the write landed"


async def jolt_reference(loop):
    """Move the reference 6 ns later at once; return the fall of locked."""
    await RisingEdge(loop.dut.ref_clk)
    loop.step_reference(REF_NS * 1000, JOLT_PS)
    lost_ps = await loop.wait_pin("locked", 0, 2000)
    assert lost_ps is not None, "locked stayed up after the reference phase jumped"
    return lost_ps


async def fll_losses(dut, held):
    """Three losses of lock in a row lead to the fallback; a lock held for 16 windows clears the count."""
    loop, params = await start(dut)
    windows = watch_fallback(dut, loop)
    states = StateLog(dut)
    await check_lock(dut, loop, params, 10)
    for loss in (1, 2, 3):
        if held and loss == 3:
            await Timer(STEADY_NS, "ns")
            assert loop.pins["locked"] == 1, "lock not held for 16 windows"
        lost_ps = await jolt_reference(loop)
        dut._log.info(f"loss {loss} at {lost_ps * 1e-6:.2f} us")
        if loss < 3 or held:
            await check_lock(dut, loop, params, 10, since_ps=lost_ps)
            assert first_change(loop, "fll_active", 1, lost_ps) is None, f"fallback after loss {loss}"
        else:
            await check_fallback(dut, loop, windows, params, 10, since_ps=lost_ps, states=states)


async def fll_dither(dut, ring, ratio):
    """The drawn ring at its slowest and fastest corner, the count dithered by one: settled within a count, no hunting."""
    loop, params = await start(dut, ring, ratio, fll=True, drawn=True)
    loop.wander_reference(DITHER_PS, DITHER_SPAN, DITHER_SEED)
    phases = loop.record_ring_phase()
    windows = watch_fallback(dut, loop)
    # The dithered count is judged against the ring's own below
    entry_ps, settled = await check_fallback(dut, loop, windows, params, ratio, searched=False,
                                             hold_windows=0)
    band = settled["band"]

    # Judge from the first zero reading, as the model's figures do, since a
    # reading of one count can leave the ring nearly two counts off
    deadline = loop.now_ps() + FLL_SETTLE_LIMIT_NS * 1000
    while not any(window["error"] == 0 for window in windows.after(entry_ps)):
        assert loop.now_ps() < deadline, "no window read zero after settling"
        await Timer(1000, "ns")
    zero_ps = next(window["end_ps"] for window in windows.after(entry_ps) if window["error"] == 0)

    # Watch the windows after it
    await wait_windows(loop, windows, zero_ps, DITHER_WINDOWS)
    later = windows.after(zero_ps)[:DITHER_WINDOWS]
    bands = {value for _, value in loop.changes("band", zero_ps)}
    assert bands <= {band}, f"band left {band} after settling, to {sorted(bands - {band})}"

    # Take the ring's own error over each window from its phase at the reference edges
    phase_at = {loop.sim_ps(time_s): phase for time_s, phase in phases}
    edges = loop.ref_edges_ps
    readings, truths = [], []
    for window in later:
        end = edges.index(window["end_ps"])
        first, last = edges[end - FLL_WINDOW], edges[end]
        frequency = (phase_at[last] - phase_at[first]) / ((last - first) * 1e-12)
        truths.append(FLL_WINDOW * (frequency / (ratio * params.f_ref) - 1))
        readings.append(window["error"])
    dut._log.info(f"band {band}: counts read {readings}, ring's own "
                  f"{[round(truth, 2) for truth in truths]}")
    spread = max(abs(reading - truth) for reading, truth in zip(readings, truths))
    worst = max(abs(truth) for truth in truths)
    dut._log.info(f"reading off the ring's own count by up to {spread:.2f}, ring's own count off 256 "
                  f"by up to {worst:.2f}")
    assert worst <= 1.0, f"the ring strays {worst:.2f} counts from 256 after settling"


async def fll_sweep(dut, ratio, scale):
    """The typical ring scaled from 0.75 to 1.3 times, in the slow corner's window, in the fallback."""
    loop, params = await start(dut, "typical", ratio, scale, supply="slow", fll=True)
    windows = watch_fallback(dut, loop)
    entry_ps = await loop.wait_pin("fll_active", 1, LOCK_LIMIT_NS)
    assert entry_ps is not None, "the fallback was not entered"

    # Judge the search's band at entry, as ring_sweep judges it at lock
    band = loop.pins["band"]
    counts = counts_for(params, ratio, scale)
    assert judge.choice_is_right(band, counts), (
        f"fallback entered on band {band}, {judge.choice_excess(band, counts):.2f} farther "
        f"from 64 than band {best_code(counts)}")

    settled = await wait_settled(loop, windows, entry_ps, FLL_RANGE_LIMIT_NS,
                                 give_up=lambda: loop.pins["out_of_range"] == 1)
    steps = len(loop.changes("band", entry_ps))
    dut._log.info(f"entered on band {windows.windows[0]['band'] if windows.windows else loop.pins['band']}, "
                  f"{steps} band steps, windows {window_summary(windows, entry_ps)}")
    if settled is not None:
        dut._log.info(f"settled {(settled['end_ps'] - entry_ps) * 1e-6:.2f} us after entry "
                      f"on band {settled['band']}")
        return
    assert loop.pins["out_of_range"] == 1, "neither settled within one count nor out of range"
    assert loop.pins["band"] in (0, 31), f"out of range on band {loop.pins['band']}"
    assert loop.pins["cal_fail"] == 1, "out of range without cal_fail"


def packet_length(dut):
    """fb cycles of the packet that the fallback hands over."""
    return int(dut.fallback.counts.value) * int(dut.fallback.per_count.value)


async def stop_in_packet(dut, loop, rise_ps):
    """Stop the reference a third of the way into the packet that rose at rise_ps."""
    length = packet_length(dut)
    assert length >= FLL_SHORTEST_STOP, f"a packet of {length} fb cycles is too short to stop in"
    await Timer(max(rise_ps + length * REF_NS * 1000 // STOP_SHARE - loop.now_ps(), 1), "ps")
    assert loop.pins["fll_up"] or loop.pins["fll_down"], "the packet ended before the stop"
    dut._log.info(f"stopping {(loop.now_ps() - rise_ps) * 1e-3:.0f} ns into a packet of {length} cycles, "
                  f"{'up' if loop.pins['fll_up'] else 'down'}")
    return loop.stop_reference()


def filter_level(plant):
    """The level that vctrl returns to once no current flows, from the filter's charge."""
    return (plant.C1 * plant.vc1 + plant.C2 * plant.vctrl) / (plant.C1 + plant.C2)


async def fll_stop(dut, moment):
    """The reference stopped in the fallback: in and between corrections, in the first after entry and after a band step."""
    scale = 1.0
    if moment == "first_correction":
        # Place the target halfway between two bands, so the first count is off by half a step
        counts = counts_for(parameters("typical"), 10)
        code = min(best_code(counts), 30)
        pair = (code, code + 1) if counts[code] > judge.COUNT_CYCLES else (code - 1, code)
        scale = judge.COUNT_CYCLES / (counts[pair[0]] * counts[pair[1]]) ** 0.5
    loop, params = await start(dut, ring_scale=scale, fll=True)
    windows = watch_fallback(dut, loop)

    if moment == "first_correction":
        entry_ps = await loop.wait_pin("fll_active", 1, LOCK_LIMIT_NS)
        assert entry_ps is not None, "the fallback was not entered"
        rise_ps = await wait_packet(loop, entry_ps, FLL_PACKET_LIMIT_NS)
        assert rise_ps is not None, "no correction after entry"
        assert int(dut.fallback.arm.value) == 1, "the monitor is not armed in the first correction"
        last_ps = await stop_in_packet(dut, loop, rise_ps)
    else:
        entry_ps, settled = await check_fallback(dut, loop, windows, params, 10, searched=False)
        if moment == "after_step":
            band = loop.pins["band"]
            loop.set_ring_scale(FLL_OUT_OF_REACH)
            step_ps = await wait_pin_change(loop, "band", band, FLL_RANGE_LIMIT_NS)
            assert step_ps is not None, f"no band step with the ring {FLL_OUT_OF_REACH} times faster"
            dut._log.info(f"band stepped from {band} to {loop.pins['band']}, "
                          f"windows {window_summary(windows, settled['end_ps'])}")
            rise_ps = await wait_packet(loop, step_ps, FLL_PACKET_LIMIT_NS)
            assert rise_ps is not None, "no correction after the band step"
            last_ps = await stop_in_packet(dut, loop, rise_ps)
        elif moment == "correction":
            loop.set_ring_scale(FLL_RING_JUMP)
            rise_ps = await wait_packet(loop, loop.now_ps(), FLL_PACKET_LIMIT_NS)
            while packet_length(dut) < FLL_SHORTEST_STOP:
                rise_ps = await wait_packet(loop, rise_ps + 1, FLL_PACKET_LIMIT_NS)
                assert rise_ps is not None, "no correction long enough to stop in"
            last_ps = await stop_in_packet(dut, loop, rise_ps)
        else:
            await wait_window_middle(dut)
            assert not (loop.pins["fll_up"] or loop.pins["fll_down"]), "a packet runs in the window"
            last_ps = loop.stop_reference()

    # Judge flag, packet and vctrl
    vctrl = loop.plant.vctrl
    level = filter_level(loop.plant)
    await Timer(LOSS_NS, "ns")
    hold_ps = first_change(loop, "monitor_hold", 1, last_ps)
    flag_ps = first_change(loop, "ref_lost", 1, last_ps)
    assert flag_ps is not None, "ref_lost never rose"
    hold_periods = (hold_ps - last_ps) / (REF_NS * 1000) if hold_ps is not None else float("nan")
    flag_periods = (flag_ps - last_ps) / (REF_NS * 1000)
    ended = [time_ps for name in ("fll_up", "fll_down")
             for time_ps, value in loop.changes(name, last_ps) if value == 0]
    dut._log.info(f"hold at {hold_periods:.2f} and ref_lost at {flag_periods:.2f} periods, packet ended "
                  f"{[round((time_ps - last_ps) / (REF_NS * 1000), 2) for time_ps in ended]} periods "
                  f"after the last edge, vctrl {1e3 * (loop.plant.vctrl - vctrl):+.1f} mV from its value "
                  f"at the stop and {1e3 * (loop.plant.vctrl - level):+.1f} mV from the filter's level")
    assert flag_periods < FLAG_LIMIT_PERIODS, f"ref_lost at {flag_periods:.2f} periods"
    assert all(time_ps <= flag_ps for time_ps in ended), "a packet ran on after ref_lost"
    assert not any(value for name in ("fll_up", "fll_down") for _, value in loop.changes(name, flag_ps)), (
        "a packet started after ref_lost")
    assert loop.pins["fll_up"] == 0 and loop.pins["fll_down"] == 0, "a fallback pin is still high"
    left = [int(getattr(dut.packet, name).value) for name in ("up_on", "down_on", "counts_left", "cycles_left")]
    assert left == [0, 0, 0, 0], "the packet counter was not cleared"
    assert abs(loop.plant.vctrl - level) < 0.05, "vctrl drifted while held"
    assert await loop.read(STATUS) & STATUS_REF_LOST, "STATUS does not show ref_lost"

    # Search again on the reference's return, and come back to the fallback
    return_ps = loop.now_ps()
    loop.start_reference()
    assert await loop.wait_pin("preset", 1, SYNC_CYCLES * REF_NS) is not None, "no new search on return"
    assert await loop.wait_pin("ref_lost", 0, 2 * SYNC_CYCLES * REF_NS) is not None, "ref_lost stayed up"
    assert await loop.wait_pin("fll_active", 0, 2 * SYNC_CYCLES * REF_NS) is not None, "fll_active stayed up"
    if moment != "after_step":
        await check_fallback(dut, loop, windows, params, 10, scale, since_ps=return_ps)


async def wait_pin_change(loop, name, level, limit_ns):
    """Wait until a pin leaves level; return the time, or None after limit_ns."""
    deadline = loop.now_ps() + limit_ns * 1000
    while loop.pins[name] == level:
        if loop.now_ps() >= deadline:
            return None
        await Timer(100, "ns")
    return loop.log[name][-1][0]


async def wait_window_middle(dut):
    """Wait for the middle of a counting window of the fallback."""
    fallback = dut.fallback
    while not (int(fallback.state.value) == FLL_COUNT_STATE
               and int(fallback.cycles.value) == MIDDLE_CYCLE):
        await RisingEdge(dut.ref_clk)
        await Timer(1, "ps")


async def fll_reference_gap(dut):
    """One missing reference edge in a window: no ref_lost, and the fallback carries on."""
    loop, params = await start(dut, fll=True)
    windows = watch_fallback(dut, loop)
    entry_ps, settled = await check_fallback(dut, loop, windows, params, 10, searched=False)
    await wait_window_middle(dut)
    await RisingEdge(dut.ref_clk)
    last_ps = loop.stop_reference()
    await FallingEdge(dut.fb_clk)
    loop.start_reference(loop.now_ps() + 3 * REF_NS * 1000 // 2)
    await Timer(FLL_WINDOW * REF_NS, "ns")
    hold_ps = first_change(loop, "monitor_hold", 1, last_ps)
    assert hold_ps is not None, "the monitor did not see the missing edge"
    closed = windows.after(last_ps)
    assert closed, "no window closed after the gap"
    dut._log.info(f"monitor's hold at {(hold_ps - last_ps) / (REF_NS * 1000):.2f} periods, "
                  f"window of the gap {closed[0]['error']:+d}")
    assert first_change(loop, "ref_lost", 1, last_ps) is None, "ref_lost rose on one missing edge"
    assert loop.pins["fll_active"] == 1, "the fallback was left"
    assert await wait_settled(loop, windows, closed[0]["end_ps"], FLL_SETTLE_LIMIT_NS) is not None, (
        "no window within one count after the gap")


async def fll_restart(dut):
    """Out of the fallback: a restart searches and returns to it, and FLL = 0 searches and locks."""
    loop, params = await start(dut, fll=True)
    windows = watch_fallback(dut, loop)
    states = StateLog(dut)
    await check_fallback(dut, loop, windows, params, 10, states=states)

    # Restart with FLL still set
    write_ps = loop.now_ps()
    await loop.write(CTRL, control_bits(10, fll=True) | CTRL_RESTART)
    assert await loop.wait_pin("fll_active", 0, SYNC_CYCLES * REF_NS) is not None, "restart left fll_active up"
    await check_fallback(dut, loop, windows, params, 10, since_ps=write_ps, states=states)

    # Clear FLL
    write_ps = loop.now_ps()
    await loop.write(CTRL, control_bits(10))
    assert await loop.wait_pin("fll_active", 0, SYNC_CYCLES * REF_NS) is not None, "FLL = 0 left fll_active up"
    await check_lock(dut, loop, params, 10, since_ps=write_ps)
    tracked = [entry for entry in states.searches(write_ps) if entry[2] == TRACK]
    assert tracked, "no search before the phase loop"


# Register every case under its name
CASES = {case: globals()[case] for case in {case for _, case, _ in case_list.table()}}


def _register(name, case, arguments):
    async def run(dut):
        await case(dut, **arguments)
    run.__name__ = run.__qualname__ = name
    run.__doc__ = case.__doc__
    limit = TIMEOUTS_US.get(name, FALLBACK_TIMEOUT_US if name.startswith("fll_") else 60)
    return cocotb.test(timeout_time=limit, timeout_unit="us")(run)


for _name, _case, _arguments in case_list.table():
    globals()[_name] = _register(_name, CASES[_case], _arguments)
