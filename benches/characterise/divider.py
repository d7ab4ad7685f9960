"""Delay from a ring edge to the fb edge through the divider chain."""
import sys
from pathlib import Path

import numpy as np

from characterise import BUFFER, driver, heading, read_run, simulate

BENCHES = str(Path(__file__).resolve().parents[1])
if BENCHES not in sys.path:
    sys.path.append(BENCHES)
from measure import falling_edges, rising_edges  # noqa: E402

CASES = ((10, 1.0e9), (8, 0.8e9))
F_REF = 100e6
EDGE = 60e-12
T_DELAY = 0.3e-9
SETTLE = 1.5 / F_REF
CYCLES = 3
STEPS_PER_CYCLE = 50
SPREAD_LIMIT = 60e-12
KIT_CELLS = (BUFFER, "sky130_fd_sc_hd__clkbuf_4", "sky130_fd_sc_hd__dfrtp_1",
             "sky130_fd_sc_hd__nand2_1")


# Measurement

def latest_before(edges, times):
    """For each time, the last edge strictly before it."""
    edges = np.sort(np.asarray(edges, dtype=float))
    times = np.asarray(times, dtype=float)
    index = np.searchsorted(edges, times, side="left") - 1
    if edges.size == 0 or np.any(index < 0):
        raise ValueError("an output edge has no input edge before it")
    return edges[index]


def all_edges(t, signals, level):
    return np.sort(np.concatenate([crossing(t, v, level) for v in signals
                                   for crossing in (rising_edges, falling_edges)]))


def chain_delay(t, clk, clk_p, clk_n, half, fb, vdd, t_from):
    """Delay from the ring edge that starts each fb edge, and the three stage delays.

    Each fb edge is traced back to the last earlier edge, of either
    polarity, of half, then of clk_p or clk_n, then of clk. The trace holds
    while every stage is faster than the spacing of its input edges.
    """
    level = 0.5 * vdd
    fb_edges = rising_edges(t, fb, level)
    fb_edges = fb_edges[fb_edges >= t_from]
    if fb_edges.size < 2:
        raise ValueError(f"{fb_edges.size} fb edges after {t_from:g} s, need 2")
    half_edge = latest_before(all_edges(t, [half], level), fb_edges)
    split_edge = latest_before(all_edges(t, [clk_p, clk_n], level), half_edge)
    ring_edge = latest_before(all_edges(t, [clk], level), split_edge)
    delays = fb_edges - ring_edge
    if np.ptp(delays) > SPREAD_LIMIT:
        raise ValueError(f"ring edge to fb varies by {np.ptp(delays):g} s")
    stages = tuple(float(np.mean(later - earlier)) for earlier, later in
                   ((ring_edge, split_edge), (split_edge, half_edge), (half_edge, fb_edges)))
    return float(np.mean(delays)), stages


# Deck

def deck(header, netlist, folder, vdd):
    """phase_splitter, steering_divider and divider45 with their loads, one run a ratio."""
    lines = heading("Divider chain delay", header, netlist, folder, KIT_CELLS, vdd)
    lines += [
        f"vsrc src 0 pulse(0 {vdd:g} {T_DELAY:g} {EDGE:g} {EDGE:g} 0.44n 1n)",
        "* the ring's tap buffer as a kit clock buffer",
        "xbufclk src 0 0 vbench vbench clk sky130_fd_sc_hd__clkbuf_4",
        *driver("five", "dc 0"),
        *driver("enable", f"dc {vdd:g}"),
        *driver("reset_b", f"dc {vdd:g}"),
        *driver("ref", "dc 0"),
        "xsplit clk clk_p clk_n vdd 0 phase_splitter",
        "xdiv2 clk_p clk_n half vdd 0 steering_divider",
        "xdiv45 half five fb vdd 0 divider45",
        "* loads of the core: the mux on clk, the PFD and the logic buffer on fb",
        "xmux clk ref 0 0 enable reset_b mux_out vdd 0 clock_mux",
        "xpfd ref fb up up_b down down_b vdd 0 pfd",
        f"xbuf_fb fb 0 0 vdd vdd fb_o {BUFFER}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
    ]
    for index, (ratio, frequency) in enumerate(CASES):
        period = 1 / frequency
        step = period / STEPS_PER_CYCLE
        lines += [
            f"alter @vsrc[pulse] = [ 0 {vdd:g} {T_DELAY:g} {EDGE:g} {EDGE:g} "
            f"{period / 2 - EDGE:.6g} {period:.6g} ]",
            f"alter vfive_source dc = {vdd if ratio == 10 else 0:g}",
            f"tran {step / 5:.4g} {SETTLE + CYCLES / F_REF:.6g} 0 {step:.4g}",
            f"wrdata divider{index}.txt v(clk) v(clk_p) v(clk_n) v(half) v(fb)",
            "destroy all",
        ]
    lines += ["quit", ".endc", ".end"]
    return lines


def measure(header, netlist, folder, corner, vdd, log=print):
    simulate(folder, "divider", deck(header, netlist, folder, vdd))
    delays, front = {}, {}
    for index, (ratio, frequency) in enumerate(CASES):
        data = read_run(Path(folder) / f"divider{index}.txt", SETTLE + CYCLES / F_REF,
                        f"divider run at N = {ratio}")
        if data.shape[1] != 6:
            raise ValueError(f"divider{index}.txt has {data.shape[1]} columns, expected 6")
        delay, stages = chain_delay(*data.T, vdd, SETTLE)
        delays[ratio] = delay
        front[ratio] = stages[0] + stages[1]
        log(f"divider {corner}: N = {ratio} at {frequency / 1e9:g} GHz, ring edge to fb "
            f"{delay * 1e12:.0f} ps (splitter {stages[0] * 1e12:.0f}, divide-by-2 "
            f"{stages[1] * 1e12:.0f}, divide-by-4/5 {stages[2] * 1e12:.0f} ps)")

    # A stage slower than half a ring period would be traced to the wrong edge, and the
    # splitter and divide-by-2 would then disagree between the two ring frequencies
    if abs(front[10] - front[8]) > SPREAD_LIMIT:
        raise ValueError(f"splitter and divide-by-2 take {front[10]:g} s at 1 GHz but "
                         f"{front[8]:g} s at 0.8 GHz, so an edge was traced wrongly")
    return {"divider_delay_s": delays[10], "divider_delay_n8_s": delays[8]}
