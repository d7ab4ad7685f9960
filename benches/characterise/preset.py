"""Preset time constant of vctrl."""
import math
from pathlib import Path

import numpy as np

from characterise import BUFFER, driver, heading, read_run, simulate

PRESET_AT = 5e-9
STOP = 160e-9
STEP = 50e-12


def deck(header, netlist, folder, vdd, starts):
    """One pump, filter and disabled ring for each start voltage, preset rising at PRESET_AT.

    Before preset each vctrl and its filter nodes are held at their start by
    .ic, with hold high so that the pump leaves them alone.
    """
    lines = heading("Preset time constant", header, netlist, folder, (BUFFER,), vdd)
    for pin in ("up", "down", "trim0", "trim1", "fll_up", "fll_down", "enable"):
        lines += driver(pin, "dc 0")
    for pin in ("up_b", "down_b", "hold"):
        lines += driver(pin, f"dc {vdd:g}")
    for bit in range(5):
        lines += driver(f"band{bit}", "dc 0")
    lines += driver("preset", f"pwl(0 0 {PRESET_AT:.3e} 0 {PRESET_AT + 50e-12:.3e} {vdd:g})")
    lines += driver("bias_on", f"dc {vdd:g}")
    lines.append("xbias bias_on ibias_pump ibias_vco vmid vdd 0 bias")
    saves = ["v(vmid)"]
    conditions = []
    for index, start in enumerate(starts):
        vctrl = f"vctrl{index}"
        lines += [
            f"xcp{index} up up_b down down_b hold preset trim0 trim1 fll_up fll_down ibias_pump "
            f"vmid {vctrl} "
            f"vdd 0 charge_pump",
            f"xlf{index} {vctrl} 0 loop_filter",
            f"xvco{index} {vctrl} band0 band1 band2 band3 band4 ibias_vco enable preset "
            f"clk{index} vdd 0 vco",
        ]
        saves.append(f"v({vctrl})")
        conditions += [f"v({vctrl})={start:.4f}", f"v(xlf{index}.nr1)={start:.4f}",
                       f"v(xlf{index}.nr2)={start:.4f}", f"v(xlf{index}.nr)={start:.4f}"]
    lines += [
        ".ic " + " ".join(conditions),
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        f"tran {STEP / 10:.3e} {STOP:.3e} 0 {STEP:.3e}",
        f"wrdata preset.txt {' '.join(saves)}",
        "quit",
        ".endc",
        ".end",
    ]
    return lines


def time_constant(t, vctrl, vmid, start=PRESET_AT):
    """Time after start at which vctrl has closed 1 - 1/e of its distance to vmid.

    The distance is taken at start, and vctrl must then stay within a tenth
    of it by the end of the run, so a preset that stalls fails.
    """
    t = np.asarray(t, dtype=float)
    error = np.asarray(vctrl, dtype=float) - np.asarray(vmid, dtype=float)
    if t.ndim != 1 or t.shape != error.shape or t.size < 10:
        raise ValueError("need matching time and voltage series")
    if not t[0] <= start < t[-1]:
        raise ValueError(f"preset at {start:g} s lies outside the run")
    initial = float(np.interp(start, t, error))
    if abs(initial) < 1e-3:
        raise ValueError(f"vctrl starts {initial * 1e3:.2f} mV from vmid, too close to time")
    if abs(error[-1]) > 0.1 * abs(initial):
        raise ValueError(f"vctrl is still {error[-1] * 1e3:.0f} mV from vmid at the end, "
                         f"from {initial * 1e3:.0f} mV")
    after = t >= start
    closed = np.abs(error[after]) <= abs(initial) / math.e
    if not np.any(closed):
        raise ValueError("vctrl never closes to 1/e of its distance to vmid")
    index = int(np.argmax(closed))
    times, values = t[after], np.abs(error[after])
    if index == 0:
        return 0.0
    share = (values[index - 1] - abs(initial) / math.e) / (values[index - 1] - values[index])
    crossing = times[index - 1] + share * (times[index] - times[index - 1])
    return float(crossing - start)


def measure(header, netlist, folder, corner, vdd, window, log=print):
    """Slower of the time constants from the two ends of the window."""
    starts = tuple(float(value) for value in window)
    simulate(folder, "preset", deck(header, netlist, folder, vdd, starts))
    data = read_run(Path(folder) / "preset.txt", STOP, "preset run")
    if data.shape[1] != 2 + len(starts):
        raise ValueError(f"preset.txt has {data.shape[1]} columns, expected {2 + len(starts)}")
    taus = [time_constant(data[:, 0], data[:, 2 + index], data[:, 1])
            for index in range(len(starts))]
    for start, tau in zip(starts, taus):
        log(f"preset {corner}: from {start:.3f} V vctrl closes to 1/e of vmid in "
            f"{tau * 1e9:.1f} ns")
    return {"preset_tau_s": max(taus)}
