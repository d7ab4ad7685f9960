"""PFD reset pulse with the pump as its load."""
import sys
from pathlib import Path

import numpy as np

from characterise import BUFFER, driver, heading, read_run, simulate

BENCHES = str(Path(__file__).resolve().parents[1])
if BENCHES not in sys.path:
    sys.path.append(BENCHES)
from measure import falling_edges, rising_edges  # noqa: E402

F_REF = 100e6
CYCLES = 4
SKIP_CYCLES = 1
FB_LAG = 50e-12
EDGE = 60e-12
MAX_STEP = 5e-12
KIT_CELLS = (BUFFER, "sky130_fd_sc_hd__dfrtp_1", "sky130_fd_sc_hd__nand2_1")


# Measurement

def high_intervals(t, v, level):
    """(start, stop) of each stretch where v lies above level, clipped to the record."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    rises = list(rising_edges(t, v, level))
    falls = list(falling_edges(t, v, level))
    if v[0] >= level:
        rises.insert(0, t[0])
    if v[-1] >= level:
        falls.append(t[-1])
    if len(rises) != len(falls) or any(stop < start for start, stop in zip(rises, falls)):
        raise ValueError("rising and falling crossings do not alternate")
    return list(zip(rises, falls))


def overlap_widths(t, first, second, level, t_from):
    """Width of every stretch after t_from where both signals lie above level."""
    widths = []
    for start_a, stop_a in high_intervals(t, first, level):
        for start_b, stop_b in high_intervals(t, second, level):
            start, stop = max(start_a, start_b), min(stop_a, stop_b)
            if stop > start and start >= t_from and stop < t[-1]:
                widths.append(stop - start)
    return np.array(widths)


def reset_width(t, up, down, vdd, t_from, cycles):
    """Mean width of the up-and-down pulse, one for each reference cycle after t_from."""
    widths = overlap_widths(t, up, down, 0.5 * vdd, t_from)
    if widths.size != cycles:
        raise ValueError(f"{widths.size} pulses with up and down both high, expected {cycles}")
    if np.ptp(widths) > 0.1 * np.mean(widths):
        raise ValueError(f"reset pulses vary from {widths.min():g} to {widths.max():g} s")
    return float(np.mean(widths))


# Deck

def deck(header, netlist, folder, vdd):
    """pfd into charge_pump, ref and fb through kit buffers, fb a little late."""
    period = 1 / F_REF
    lines = heading("PFD reset pulse", header, netlist, folder, KIT_CELLS, vdd)
    lines += driver("ref", f"pulse(0 {vdd:g} {period / 2:g} {EDGE:g} {EDGE:g} "
                           f"{period / 2 - EDGE:g} {period:g})")
    lines += driver("fb", f"pulse(0 {vdd:g} {period / 2 + FB_LAG:g} {EDGE:g} {EDGE:g} "
                          f"{period / 2 - EDGE:g} {period:g})")
    for pin in ("hold", "preset", "trim0", "trim1", "fll_up", "fll_down"):
        lines += driver(pin, "dc 0")
    lines += [
        *driver("enable", f"dc {vdd:g}"),
        "xbias enable ibias_pump ibias_vco vmid vdd 0 bias",
        "xvcoload ibias_vco ibias_vco 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 "
        "ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "xpfd ref fb up up_b down down_b vdd 0 pfd",
        "xcp up up_b down down_b hold preset trim0 trim1 fll_up fll_down ibias_pump vmid vctrl "
        "vdd 0 charge_pump",
        f"vvctrl vctrl 0 {vdd / 2:g}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        f"tran {MAX_STEP / 2:g} {(CYCLES + 0.5) * period:g} 0 {MAX_STEP:g}",
        "wrdata pfd.txt v(up) v(down)",
        "quit",
        ".endc",
        ".end",
    ]
    return lines


def measure(header, netlist, folder, corner, vdd, log=print):
    simulate(folder, "pfd", deck(header, netlist, folder, vdd))
    data = read_run(Path(folder) / "pfd.txt", (CYCLES + 0.5) / F_REF, "pfd run")
    if data.shape[1] != 3:
        raise ValueError(f"pfd.txt has {data.shape[1]} columns, expected time, up and down")
    t_from = SKIP_CYCLES / F_REF
    width = reset_width(data[:, 0], data[:, 1], data[:, 2], vdd, t_from, CYCLES - SKIP_CYCLES)
    log(f"pfd {corner}: up and down both high for {width * 1e12:.0f} ps")
    return {"pfd_reset_s": width}
