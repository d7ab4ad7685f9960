"""Lock time from reset around one corner's loop figures."""
import os
from pathlib import Path

import cocotb

from harness import CTRL, LoopHarness
from model.parameters import CornerParameters

LIMIT_NS = 30000


@cocotb.test(timeout_time=2 * LIMIT_NS, timeout_unit="ns")
async def lock_time(dut):
    params = CornerParameters.from_json(os.environ["LOGIC_PARAMS"])
    ratio = int(os.environ["LOGIC_RATIO"])
    report = Path(os.environ["LOGIC_REPORT"])
    loop = LoopHarness(dut, params, ratio=ratio)
    await loop.start()
    if ratio == 8:
        await loop.write(CTRL, 0x1)
    locked_ps = await loop.wait_pin("locked", 1, LIMIT_NS)
    if locked_ps is None:
        report.write_text("lock_declared = 0\n")
        return
    lock_us = (locked_ps - loop.reset_release_ps) * 1e-6
    dut._log.info(f"locked {lock_us:.3f} us after reset release on band {loop.pins['band']}")
    report.write_text(f"lock_time_us = {lock_us:.3f}\n")
