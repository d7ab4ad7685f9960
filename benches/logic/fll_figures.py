"""Fallback figures from reset around one corner's loop figures."""
import os
from pathlib import Path

import cocotb
from cocotb.triggers import Timer

from harness import CTRL, FLL_WINDOW, LoopHarness, WindowLog
from model.fll_table import read_corner

ENTRY_LIMIT_NS = 30000
SETTLE_LIMIT_NS = 100000
WATCH_CYCLES = 4096
POLL_NS = 100
CTRL_ENABLE, CTRL_FIVE, CTRL_FLL = 0x1, 0x2, 0x10


def window_errors(phases, ratio, cycles=FLL_WINDOW):
    """Ring frequency error in % over every run of `cycles` reference cycles, from its phase at the edges."""
    if len(phases) <= cycles:
        raise ValueError(f"{len(phases)} edges, need more than {cycles}")
    return [100 * ((phases[index + cycles] - phases[index]) / (cycles * ratio) - 1)
            for index in range(len(phases) - cycles)]


@cocotb.test(timeout_time=2 * (ENTRY_LIMIT_NS + SETTLE_LIMIT_NS) + 20 * WATCH_CYCLES, timeout_unit="ns")
async def fll_figures(dut):
    params = read_corner(os.environ["LOGIC_PARAMS"])
    ratio = int(os.environ["LOGIC_RATIO"])
    report = Path(os.environ["LOGIC_REPORT"])
    current = os.environ.get("LOGIC_FLL_CURRENT")
    loop = LoopHarness(dut, params, ratio=ratio, fll_current_a=float(current) if current else None)
    await loop.start()
    await loop.write(CTRL, CTRL_ENABLE | CTRL_FLL | (CTRL_FIVE if ratio == 10 else 0))
    windows = WindowLog(dut)
    loop.follow("fll_active", dut.control.fll_run)
    phases = loop.record_ring_phase()

    # Wait for the fallback after its search
    entry_ps = await loop.wait_pin("fll_active", 1, ENTRY_LIMIT_NS)
    if entry_ps is None:
        report.write_text("fll_entered = 0\n")
        return
    dut._log.info(f"fallback entered {(entry_ps - loop.reset_release_ps) * 1e-6:.2f} us after reset "
                  f"on band {loop.pins['band']}")

    # Wait for a run of windows within one count that lasts the whole watch
    # A reading of one count can leave the ring nearly two counts off, so the
    # loop is settled from its first zero reading after its last one outside
    # one count.
    settled_ps = None
    start = None
    deadline_ps = entry_ps + (SETTLE_LIMIT_NS + 20 * WATCH_CYCLES) * 1000
    while loop.now_ps() < deadline_ps:
        await Timer(POLL_NS, "ns")
        closed = windows.after(entry_ps)
        if not closed:
            continue
        outside = [window for window in closed if abs(window["error"]) > 1]
        since = outside[-1]["end_ps"] if outside else entry_ps
        zero = next((window for window in closed if window["end_ps"] > since and window["error"] == 0), None)
        if zero is None:
            continue
        settled_ps = zero["end_ps"]
        if settled_ps - entry_ps > SETTLE_LIMIT_NS * 1000:
            break
        start = next((index for index, (time_s, _) in enumerate(phases)
                      if loop.sim_ps(time_s) >= settled_ps), None)
        if start is not None and len(phases) > start + WATCH_CYCLES:
            break
    errors = [window["error"] for window in windows.after(entry_ps)]
    dut._log.info(f"window errors after entry {errors[:60]}")
    if start is None or len(phases) <= start + WATCH_CYCLES or settled_ps - entry_ps > SETTLE_LIMIT_NS * 1000:
        report.write_text("fll_entered = 1\nfll_settled = 0\n")
        return
    settle_us = (settled_ps - entry_ps) * 1e-6
    dut._log.info(f"settled {settle_us:.2f} us after entry on band {loop.pins['band']}")

    # Read the ring's phase at each edge over the 4096 cycles after settling
    watched = [phase for _, phase in phases[start:start + WATCH_CYCLES + 1]]
    worst = max(abs(error) for error in window_errors(watched, ratio))
    mean = abs(window_errors(watched, ratio, WATCH_CYCLES)[0])
    steps = len(loop.changes("band", settled_ps))
    dut._log.info(f"windows while watched {[window['error'] for window in windows.after(settled_ps)]}")
    dut._log.info(f"over {WATCH_CYCLES} cycles: worst window {worst:.4f} %, mean {mean:.4f} %, "
                  f"{steps} band changes")
    # Write the error of every window from entry to the watch's end, for the plot
    trace = os.environ.get("LOGIC_TRACE")
    if trace:
        first = next(index for index, (time_s, _) in enumerate(phases) if loop.sim_ps(time_s) >= entry_ps)
        shown = phases[max(first - FLL_WINDOW, 0):start + WATCH_CYCLES + 1]
        errors = window_errors([phase for _, phase in shown], ratio)
        rows = [f"{(loop.sim_ps(time_s) - entry_ps) * 1e-6:.4f},{error:.5f}"
                for (time_s, _), error in zip(shown[FLL_WINDOW:], errors)]
        Path(trace).write_text(f"# settled_us {settle_us:.4f}\ntime_us,error_pct\n" + "\n".join(rows) + "\n")

    report.write_text(f"fll_entered = 1\nfll_settle_us = {settle_us:.4f}\n"
                      f"fll_window_error_pct = {worst:.5f}\nfll_mean_error_pct = {mean:.5f}\n")
