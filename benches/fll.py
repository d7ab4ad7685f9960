#!/usr/bin/env python3
"""Fallback correction on the transistor core with the logic co-simulated."""
import argparse
import os
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import characterise.filter as filter_bench  # noqa: E402
import characterise.pump as pump_bench  # noqa: E402
import cosim  # noqa: E402
import environment  # noqa: E402
import loop  # noqa: E402
import measure  # noqa: E402
import refloss  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import fll_table  # noqa: E402

RATIO = 10
T_REF = loop.T_REF
WINDOW_CYCLES = 256
RESET_RELEASE_NS = 1.0
STEP = refloss.STEP
TRTOL = refloss.TRTOL

# Start
# The fallback is entered after a search, with vctrl at vmid and the band that
# the search keeps, so the bench starts there. The count error loaded into the
# logic is the one that band reads at vmid, clipped to a few counts to keep
# the packet short.
LOADED_LIMIT = 3
LOADED_WHEN_EXACT = 2
KVCO_SPAN_V = 0.03
ENTRY_NS = 50.0

# Windows around the packet
# The ring's own start has settled before the entry, and the drop across R
# that the packet leaves decays with R*C2, about 6 ns, well before the
# second window opens.
BEFORE_S = 40e-9
BEFORE_GAP_S = 2e-9
AFTER_DELAY_S = 25e-9
AFTER_S = 40e-9
TAIL_S = AFTER_DELAY_S + AFTER_S + 5e-9

SAVE = ("v(xcore.clk)", "v(xcore.fb)", "v(fll_up)", "v(fll_down)", "v(hold)", "v(preset)",
        "v(xcore.vctrl)")
COLUMNS = ("t", "clk", "fb", "fll_up", "fll_down", "hold", "preset", "vctrl")


def log(text):
    print(text, file=sys.stderr, flush=True)


def parse_arguments():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--tag", default="", help="suffix of the hand run's folder")
    return parser.parse_args()


def make_setup(arguments):
    if "SIGNOFF_HEADER" in os.environ:
        header, netlist, folder, corner, vdd = environment.signoff_environment("fll")
    else:
        corner = arguments.corner
        header = ROOT / "build" / "headers" / f"{corner}.spice"
        folder = ROOT / "build" / "fll" / f"{corner}{arguments.tag}"
        folder.mkdir(parents=True, exist_ok=True)
        netlist = environment.with_levels(ROOT / "build" / "headers" / "cells.spice", folder)
        vdd = {"tt": 1.8, "ss": 1.71, "ff": 1.89}[corner]
    return loop.Setup(corner, RATIO, header, netlist, folder, vdd)


# Start of the correction

def loaded_error(frequency, target):
    """Count error of a 256-cycle window at frequency, clipped for the bench's packet."""
    error = round(WINDOW_CYCLES * (frequency / target - 1))
    if error == 0:
        return LOADED_WHEN_EXACT
    return int(np.clip(error, -LOADED_LIMIT, LOADED_LIMIT))


def model_step(kvco, current, edges, ratio, f_before, capacitance, direction):
    """Ring frequency step of the model's fallback packet.

    The packet runs for edges periods of the divided clock and moves the
    filter's whole charge, so vctrl settles by the packet's charge over
    C1 + C2 once the drop across R has decayed.
    """
    duration = edges * ratio / f_before
    sign = 1 if direction == "up" else -1
    return sign * kvco * current * duration / capacitance


# Measurement

def pulses(t, trace, vdd):
    rises = measure.rising_edges(t, trace, vdd / 2)
    falls = measure.falling_edges(t, trace, vdd / 2)
    return rises, falls


def packet(columns, vdd, direction):
    """Start and end of the one packet on the direction's pin, with the other pin low throughout."""
    other = "fll_down" if direction == "up" else "fll_up"
    if np.any(columns[other] > vdd / 2):
        raise ValueError(f"{other} rose during the run")
    rises, falls = pulses(columns["t"], columns[f"fll_{direction}"], vdd)
    if rises.size != 1 or falls.size != 1 or falls[0] <= rises[0]:
        raise ValueError(f"fll_{direction} gave {rises.size} rises and {falls.size} falls, "
                         "expected one packet")
    return float(rises[0]), float(falls[0])


def mean_frequency(edges, start, stop, what):
    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size < 10:
        raise ValueError(f"{inside.size} ring edges in the {what} window, need 10")
    return (inside.size - 1) / (inside[-1] - inside[0])


def main():
    environment.report_cpu_time()
    arguments = parse_arguments()
    setup = make_setup(arguments)
    vdd = setup.vdd
    vmid = vdd / 2
    started = time.time()
    log(f"fll: corner {setup.corner}, folder {setup.folder}")

    # Find the search's band and the gain at vmid open loop
    code, seen = loop.search_band(setup)
    f_mid = seen[code]
    f_low = loop.ring_frequency(setup, code, vmid - KVCO_SPAN_V)
    f_high = loop.ring_frequency(setup, code, vmid + KVCO_SPAN_V)
    loop.end_trials(setup)
    kvco = (f_high - f_low) / (2 * KVCO_SPAN_V)
    loaded = loaded_error(f_mid, setup.target)
    direction = "up" if loaded < 0 else "down"
    per_count = fll_table.read_table(ROOT / "rtl" / "fll_table.svh")[(code, RATIO)]
    edges = abs(loaded) * per_count
    log(f"fll: band {code} runs at {f_mid / 1e9:.4f} GHz at vmid, Kvco {kvco / 1e6:.1f} MHz/V, "
        f"loaded error {loaded:+d}, packet of {edges} divided edges ({direction})")

    # Measure the model's inputs on the same netlist
    filter_fit = filter_bench.measure(setup.header, setup.netlist, setup.folder / "filter",
                                      setup.corner, vdd, band=code, log=log)
    capacitance = filter_fit["c1_f"] + filter_fit["c2_f"]
    fll = pump_bench.measure_fll(setup.header, setup.netlist, setup.folder / "pump",
                                 setup.corner, vdd, [vmid], log=log)
    current = fll[f"{direction}_a"][0]

    # Run the core from vmid with the logic in the fallback
    vvp = cosim.build_fallback(setup.folder, code, RATIO, loaded, ENTRY_NS, RESET_RELEASE_NS)
    stop = ENTRY_NS * 1e-9 + 6 * T_REF + 1.2 * edges * RATIO / f_mid + TAIL_S
    reference = f"pulse(0 {vdd} {T_REF / 2:.6g} 60p 60p {T_REF / 2 - 60e-12:.6g} {T_REF:.6g})"
    deck = cosim.core_deck(setup, "fallback", vmid, stop, reference, STEP, SAVE, vvp=vvp,
                           control=[f"set xtrtol={TRTOL:g}"])
    deck = refloss.tie_static_pins(deck, code, vdd)
    text, cpu = refloss.simulate(setup, {"fallback": deck})["fallback"]
    try:
        measure.check_run_log(text, "fll fallback run")
        data = measure.read_wrdata(deck[1], single_scale=True)
        if data.shape[1] != len(COLUMNS):
            raise ValueError(f"{data.shape[1]} columns, expected {len(COLUMNS)}")
        columns = dict(zip(COLUMNS, data.T))
        measure.check_run_end(columns["t"], stop, "fll fallback run")

        # Check the packet against the logic's table
        t_on, t_off = packet(columns, vdd, direction)
        fb_edges = measure.rising_edges(columns["t"], columns["fb"], vdd / 2)
        counted = int(np.sum((fb_edges > t_on) & (fb_edges <= t_off)))
        if abs(counted - edges) > 1:
            raise ValueError(f"the packet spanned {counted} divided edges, the logic's table gives {edges}")
        if t_on - BEFORE_S - BEFORE_GAP_S < 5e-9:
            raise ValueError(f"the packet began at {t_on * 1e9:.1f} ns, too early for the window before it")

        # Read the ring before and after
        ring_edges = measure.rising_edges(columns["t"], columns["clk"], vdd / 2)
        f_before = mean_frequency(ring_edges, t_on - BEFORE_GAP_S - BEFORE_S, t_on - BEFORE_GAP_S,
                                  "before")
        f_after = mean_frequency(ring_edges, t_off + AFTER_DELAY_S, t_off + AFTER_DELAY_S + AFTER_S,
                                 "after")
        hold_low = columns["hold"] < vdd / 2
        if np.any(hold_low & (columns["t"] > 5e-9)):
            raise ValueError("the logic released the main pump's hold in the fallback")
    except ValueError as error:
        raise SystemExit(f"fll: {error}, see fallback.log") from None

    step = f_after - f_before
    expected = model_step(kvco, current, edges, RATIO, f_before, capacitance, direction)
    error_pct = 100 * abs(step - expected) / abs(expected)
    log(f"fll: packet {t_on * 1e9:.1f} to {t_off * 1e9:.1f} ns, ring {f_before / 1e9:.5f} -> "
        f"{f_after / 1e9:.5f} GHz, step {step / 1e6:+.3f} MHz against the model's "
        f"{expected / 1e6:+.3f} MHz")

    print(f"step_error_pct = {error_pct:.3f}")
    print(f"step_mhz = {step / 1e6:.4f}")
    print(f"model_step_mhz = {expected / 1e6:.4f}")
    print(f"step_counts = {step / (setup.target / WINDOW_CYCLES):.4f}")
    print(f"loaded_error_counts = {loaded}")
    print(f"packet_edges = {edges}")
    print(f"packet_ns = {(t_off - t_on) * 1e9:.2f}")
    print(f"band_code = {code}")
    print(f"ring_vmid_ghz = {f_mid / 1e9:.5f}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.2f}")
    print(f"fll_current_ua = {current * 1e6:.4f}")
    print(f"filter_c_pf = {capacitance * 1e12:.3f}")
    print(f"vctrl_step_mv = {1e3 * (np.interp(t_off + AFTER_DELAY_S, columns['t'], columns['vctrl']) - np.interp(t_on - BEFORE_GAP_S, columns['t'], columns['vctrl'])):.3f}")
    print(f"cpu_minutes_fallback = {cpu / 60:.2f}")
    print(f"run_minutes = {(time.time() - started) / 60:.2f}")


if __name__ == "__main__":
    main()
