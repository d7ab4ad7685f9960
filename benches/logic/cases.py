"""Self-checking cases of the logic around the behavioural loop."""
from pathlib import Path

import cocotb
from cocotb.triggers import Timer

import case_list
import inputs
import judge
from harness import BAND, CODE, CTRL, LOCK, STATUS, LoopHarness
from model.parameters import read_trim_table

TRIM_TABLE = Path(__file__).resolve().parents[2] / "rtl" / "pump_trim.svh"

LOCK_LIMIT_NS = 12000
SETTLE_AFTER_LOCK_NS = 1000
PHASE_LIMIT_S = 100e-12
PHASE_CYCLES = 20
REF_NS = 10
SYNC_CYCLES = 10
FAIL_LIMIT_NS = 10000
HANG_CHECK_NS = 3000
LOSS_NS = 300
FLAG_LIMIT_PERIODS = 4
BYPASS_ENABLE_HOLD = 4
RING_STEP = 1.12

CTRL_ENABLE, CTRL_FIVE, CTRL_BYPASS, CTRL_RESTART = 0x1, 0x2, 0x4, 0x8
STATUS_LOCKED, STATUS_REF_LOST, STATUS_CAL_FAIL, STATUS_SEARCHING = 0x1, 0x2, 0x4, 0x8


def parameters(ring, supply=None):
    return inputs.bench_parameters(ring, supply=supply)


def counts_for(params, ratio, ring_scale=1.0):
    return judge.expected_counts(params.ring, ratio, params.vdd / 2, params.f_ref, ring_scale)


def best_code(counts):
    return min(counts, key=lambda code: abs(counts[code] - judge.COUNT_CYCLES))


def first_change(loop, name, level, after_ps):
    for time_ps, value in loop.changes(name, after_ps):
        if value == level:
            return time_ps
    return None


async def start(dut, ring="typical", ratio=10, ring_scale=1.0, supply=None):
    params = parameters(ring, supply)
    loop = LoopHarness(dut, params, ratio=ratio, ring_scale=ring_scale)
    await loop.start()
    if ratio == 8:
        await loop.write(CTRL, CTRL_ENABLE)
    return loop, params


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
    await loop.write(STATUS, 0xff)
    assert await loop.read(STATUS) & STATUS_LOCKED == 0, "STATUS took a write"
    assert await loop.read(0xf) == 0x00, "an unmapped address reads non-zero"


async def cold_start(dut, ring, ratio):
    """From reset to lock on each ring table."""
    loop, params = await start(dut, ring, ratio)
    await check_lock(dut, loop, params, ratio)


async def unreachable(dut, direction):
    """A ring that no band brings to the target sets cal_fail and keeps running."""
    params = parameters("typical")
    low, high = params.window_v
    target = 10 * params.f_ref
    if direction == "fast":
        scale, end = 1.25 * target / params.ring.frequency(31, low), 31
    else:
        scale, end = 0.8 * target / params.ring.frequency(0, high), 0
    loop, _ = await start(dut, "typical", 10, scale)
    failed_ps = await loop.wait_pin("cal_fail", 1, FAIL_LIMIT_NS)
    assert failed_ps is not None, f"cal_fail not set within {FAIL_LIMIT_NS} ns"
    assert loop.pins["band"] == end, f"search ended on band {loop.pins['band']}, not {end}"
    assert first_change(loop, "locked", 1, loop.origin_ps) is None, "lock declared on a ring that cannot reach the target"

    # Nothing may hang: the loop keeps trying and the registers still answer
    await Timer(HANG_CHECK_NS, "ns")
    assert loop.pins["cal_fail"] == 1 and loop.pins["locked"] == 0, "cal_fail or locked moved"
    assert loop.pins["preset"] == 0 and loop.pins["hold"] == 0, "the loop stopped trying"
    status = await loop.read(STATUS)
    assert status == STATUS_CAL_FAIL, f"STATUS reads {status:#04x}"


async def end_code(dut, reachable):
    """A search that ends at band 0 still tries, and fails only when the band cannot reach."""
    params = parameters("typical")
    high = params.window_v[1]
    top = (1.03 if reachable else 0.99) * 10 * params.f_ref
    scale = top / params.ring.frequency(0, high)
    loop, _ = await start(dut, "typical", 10, scale)
    if reachable:
        band = await check_lock(dut, loop, params, 10, scale)
        assert band == 0, f"search ended on band {band}, not 0"
    else:
        failed_ps = await loop.wait_pin("cal_fail", 1, FAIL_LIMIT_NS)
        assert failed_ps is not None, f"cal_fail not set within {FAIL_LIMIT_NS} ns"
        assert loop.pins["band"] == 0, f"search ended on band {loop.pins['band']}, not 0"
        assert first_change(loop, "locked", 1, loop.origin_ps) is None, "lock declared on a band that cannot reach"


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
    """A band that stops reaching after the search gets one new search, then cal_fail."""
    loop, params = await start(dut, "slow", 8)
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
            assert first_change(loop, "preset", 1, release_ps) is None, "a third search started"
    assert first_change(loop, "locked", 1, loop.origin_ps) is None, "lock declared on a band that cannot reach"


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
    assert 2.0 < flag_periods < FLAG_LIMIT_PERIODS, f"ref_lost at {flag_periods:.2f} periods"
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

# Register every case under its name
CASES = {case: globals()[case] for case in {case for _, case, _ in case_list.table()}}


def _register(name, case, arguments):
    async def run(dut):
        await case(dut, **arguments)
    run.__name__ = run.__qualname__ = name
    run.__doc__ = case.__doc__
    return cocotb.test(timeout_time=60, timeout_unit="us")(run)


for _name, _case, _arguments in case_list.table():
    globals()[_name] = _register(_name, CASES[_case], _arguments)
