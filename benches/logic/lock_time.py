"""Lock time from reset around one corner's loop figures."""
import os
from pathlib import Path

import cocotb
from cocotb.triggers import Timer

from harness import CTRL, LoopHarness
from model.fll_table import read_corner

LIMIT_NS = 30000


@cocotb.test(timeout_time=2 * LIMIT_NS, timeout_unit="ns")
async def lock_time(dut):
    params = read_corner(os.environ["LOGIC_PARAMS"])
    ratio = int(os.environ["LOGIC_RATIO"])
    report = Path(os.environ["LOGIC_REPORT"])
    loop = LoopHarness(dut, params, ratio=ratio)
    await loop.start()
    if ratio == 8:
        await loop.write(CTRL, 0x1)
    loop.follow("fll_active", dut.control.fll_run)

    # Stop at lock, or where the phase loop gives up to the fallback
    deadline_ps = loop.now_ps() + LIMIT_NS * 1000
    while not (loop.pins["locked"] or loop.pins["fll_active"]) and loop.now_ps() < deadline_ps:
        await Timer(10, "ns")
    if not loop.pins["locked"]:
        if loop.pins["fll_active"]:
            dut._log.info(f"fallback entered on band {loop.pins['band']} without lock")
        report.write_text("lock_declared = 0\n")
        return
    locked_ps = loop.log["locked"][-1][0]
    lock_us = (locked_ps - loop.reset_release_ps) * 1e-6
    dut._log.info(f"locked {lock_us:.3f} us after reset release on band {loop.pins['band']}")
    report.write_text(f"lock_time_us = {lock_us:.3f}\n")
