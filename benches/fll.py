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
from model.fll_table import read_fll_table  # noqa: E402
from model.parameters import read_trim_table  # noqa: E402

RATIO = 10
T_REF = loop.T_REF
WINDOW_CYCLES = 256
RESET_RELEASE_NS = 1.0
FLL_TABLE = ROOT / "rtl" / "fll_table.svh"
TRIM_TABLE = ROOT / "rtl" / "pump_trim.svh"

# Time step
# As in the bypass bench, the step stays off the 10 ps grid of the reference's edges.
STEP = 19.9e-12
TRTOL = refloss.TRTOL

# Start
# The fallback is entered after a search, with vctrl at vmid and the band that
# the search keeps, so the bench starts there. The count error loaded into the
# logic is the one that band reads at vmid, clipped to a few counts to keep
# the packet short.
LOADED_LIMIT = 3
LOADED_WHEN_EXACT = 2
KVCO_SPAN_V = 0.03

# Entry and the run without a packet
# The ring still drifts from its start for hundreds of nanoseconds. Between the
# two windows of the runs without a packet it moved by +0.39 MHz at tt, +1.29 at
# ss and -0.31 at ff, 9 to 62 % of the step. The drift also follows the first
# nanoseconds of the run: at ss a run that differed only in its stop time, its
# saved nodes and the error loaded ran 0.5 MHz slower through the 150 ns before
# the packet. A second run of the same deck, with the logic loaded with no
# error, therefore gives the ring's own drift, which is taken off the step, and
# the entry need only wait for the reference domain to leave reset.
ENTRY_NS = 20.0

# Hold
# The bridges start every pin low for half a nanosecond, which released the
# pump and moved vctrl by 1.3 mV at ff. Hold is driven high from a bench source
# until the logic's own hold has arrived.
HOLD_HANDOVER_S = 2e-9

# Windows around the packet
# After the packet the replica amplifier's recovery of the dump node rings on
# vctrl with a period of 40 to 46 ns, and 50 ns after the packet it lies within
# about 3 % of the step at tt and ff, so the second window opens then. By then
# the drop across R has decayed over five time constants or more.
BEFORE_S = 40e-9
BEFORE_GAP_S = 2e-9
AFTER_DELAY_S = 50e-9
AFTER_S = 40e-9
DECAY_CONSTANTS = 5
# Shares of the step by which the two runs may differ before the packet, and the
# step may change across the second window's halves
MISMATCH_SHARE = 0.01
SETTLED_SHARE = 0.1

SAVE = ("v(xcore.clk)", "v(xcore.fb)", "v(fll_up)", "v(fll_down)", "v(hold)", "v(preset)",
        "v(ref_lost)", "v(xcore.vctrl)", "v(logic_preset)", "v(logic_enable)", "v(logic_five)",
        "v(logic_trim0)", "v(logic_trim1)", "v(logic_band0)", "v(logic_band1)",
        "v(logic_band2)", "v(logic_band3)", "v(logic_band4)")
COLUMNS = ("t",) + tuple(name[2:-1].split(".")[-1] for name in SAVE)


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


def tie_trim(deck, trim, vdd):
    """Drive the trim pins from bench sources at the band's code, as tie_static_pins does the others.

    The logic moves trim from the reset band's code to this band's at entry,
    which falls inside the window before the packet.
    """
    return refloss.tie_pins(deck, {f"trim{bit}": vdd * ((trim >> bit) & 1) for bit in range(2)}, "fll")


# Measurement

def packet(columns, vdd, direction):
    """Start and end of the one packet on the direction's pin, with the other pin low throughout."""
    other = "fll_down" if direction == "up" else "fll_up"
    if np.any(columns[other] > vdd / 2):
        raise ValueError(f"{other} rose during the run")
    t = columns["t"]
    pin = columns[f"fll_{direction}"]
    rises = measure.rising_edges(t, pin, vdd / 2)
    falls = measure.falling_edges(t, pin, vdd / 2)
    if rises.size != 1 or falls.size != 1 or falls[0] <= rises[0]:
        raise ValueError(f"fll_{direction} gave {rises.size} rises and {falls.size} falls, "
                         "expected one packet")
    return float(rises[0]), float(falls[0])


def packet_edges(columns, vdd, start, stop):
    """Rising edges of the divided clock within a packet."""
    edges = measure.rising_edges(columns["t"], columns["fb"], vdd / 2)
    return int(np.sum((edges > start) & (edges <= stop)))


def mean_frequency(edges, start, stop, what):
    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size < 10:
        raise ValueError(f"{inside.size} ring edges in the {what} window, need 10")
    return (inside.size - 1) / (inside[-1] - inside[0])


def window_drift(edges, start, stop, what):
    """Mean frequency of a window's second half less that of its first."""
    middle = (start + stop) / 2
    return (mean_frequency(edges, middle, stop, f"{what} window's second")
            - mean_frequency(edges, start, middle, f"{what} window's first"))


def check_levels(columns, levels, vdd, start, what):
    """Raise unless every named trace sits at its level from start to the end of the run."""
    after = columns["t"] >= start
    for name, level in levels.items():
        trace = columns[name]
        wrong = after & ((trace < vdd / 2) if level > vdd / 2 else (trace > vdd / 2))
        if np.any(wrong):
            raise ValueError(f"{what}: {name} was {'low' if level > vdd / 2 else 'high'} at "
                             f"{columns['t'][np.argmax(wrong)] * 1e9:.2f} ns")


def quiet(columns, vdd):
    """Raise if either fallback pin rose in a run that should hold no packet."""
    for name in ("fll_up", "fll_down"):
        if np.any(columns[name] > vdd / 2):
            raise ValueError(f"{name} rose in the run without a packet")


def read_run(deck, text, stop):
    """Columns of a run by name, which must reach its stop with no abort."""
    what = f"fll {deck[0].stem} run"
    measure.check_run_log(text, what)
    data = measure.read_wrdata(deck[1], single_scale=True)
    if data.shape[1] != len(COLUMNS):
        raise ValueError(f"{what}: {data.shape[1]} columns, expected {len(COLUMNS)}")
    columns = dict(zip(COLUMNS, data.T))
    measure.check_run_end(columns["t"], stop, what)
    return columns


def check_pins(columns, code, trim, vdd, start, what):
    """Raise unless the pump is held, preset low and the logic on the fallback's pins.

    The logic's own levels are checked from start, once the fallback drives them.
    """
    check_levels(columns, {"hold": vdd, "preset": 0.0, "ref_lost": 0.0}, vdd, 0.0, what)
    levels = {f"logic_{name}": level for name, level in refloss.static_levels(code, vdd).items()}
    levels.update({f"logic_trim{bit}": vdd * ((trim >> bit) & 1) for bit in range(2)})
    check_levels(columns, levels, vdd, start, f"{what}, the logic's pins")


def window_figures(columns, windows, vdd):
    """Ring frequency, its drift across each window's halves and vctrl's mean in each window."""
    edges = measure.rising_edges(columns["t"], columns["clk"], vdd / 2)
    figures = {}
    for name, (start, stop) in windows.items():
        figures[name] = {"frequency": mean_frequency(edges, start, stop, name),
                         "drift": window_drift(edges, start, stop, name),
                         "vctrl": refloss.window_mean(columns["t"], columns["vctrl"], start, stop)}
    return figures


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
    per_count = read_fll_table(FLL_TABLE)[RATIO][code]
    edges = abs(loaded) * per_count
    trim = read_trim_table(TRIM_TABLE)[code]
    log(f"fll: band {code} runs at {f_mid / 1e9:.4f} GHz at vmid, Kvco {kvco / 1e6:.1f} MHz/V, "
        f"loaded error {loaded:+d}, packet of {edges} divided edges ({direction})")

    # Measure the model's inputs on the same netlist
    try:
        filter_fit = filter_bench.measure(setup.header, setup.netlist, setup.folder / "filter",
                                          setup.corner, vdd, band=code, log=log)
        fll = pump_bench.measure_fll(setup.header, setup.netlist, setup.folder / "pump",
                                     setup.corner, vdd, [vmid], log=log)
    except (ValueError, RuntimeError) as error:
        raise SystemExit(f"fll: {error}") from None
    capacitance = filter_fit["c1_f"] + filter_fit["c2_f"]
    current = fll[f"{direction}_a"][0]
    decay = filter_fit["r_ohm"] * filter_fit["c1_f"] * filter_fit["c2_f"] / capacitance
    if DECAY_CONSTANTS * decay > AFTER_DELAY_S:
        raise SystemExit(f"fll: the drop across R decays with {decay * 1e9:.2f} ns, too slowly "
                         f"for the window {AFTER_DELAY_S * 1e9:.0f} ns after the packet")

    # Run the core from vmid with the logic in the fallback, with the error and without it
    stop = ((RESET_RELEASE_NS + ENTRY_NS) * 1e-9 + 6 * T_REF + 1.1 * edges * RATIO / f_mid
            + AFTER_DELAY_S + AFTER_S + 5e-9)
    reference = f"pulse(0 {vdd} {T_REF / 2:.6g} 60p 60p {T_REF / 2 - 60e-12:.6g} {T_REF:.6g})"
    hold = cosim.StartPins({"hold": 1}, HOLD_HANDOVER_S)
    decks = {}
    for name, error in (("fallback", loaded), ("baseline", 0)):
        vvp = cosim.build(setup.folder, [], reset_release_ns=RESET_RELEASE_NS, reference=None,
                          name=name, fll_start={"band": code, "five": 1, "error": error,
                                                "start_ns": ENTRY_NS})
        deck = cosim.core_deck(setup, name, vmid, stop, reference, STEP, SAVE, vvp=vvp,
                               control=[f"set xtrtol={TRTOL:g}"], start=hold)
        decks[name] = tie_trim(refloss.tie_static_pins(deck, code, vdd), trim, vdd)
    log(f"fll: fallback and baseline runs of {stop * 1e9:.0f} ns, side by side")
    runs, cpu = {}, {}
    for name, (text, cpu[name]) in refloss.simulate(setup, decks).items():
        try:
            runs[name] = read_run(decks[name], text, stop)
        except ValueError as error:
            raise SystemExit(f"fll: {error}, see {name}.log") from None
        log(f"fll: {name} run took {cpu[name] / 60:.2f} CPU minutes")

    try:
        # Check the packet against the logic's table
        run, baseline = runs["fallback"], runs["baseline"]
        t_on, t_off = packet(run, vdd, direction)
        counted = packet_edges(run, vdd, t_on, t_off)
        if abs(counted - edges) > 1:
            raise ValueError(f"the packet spanned {counted} divided edges, "
                             f"where the logic's table gives {edges}")
        quiet(baseline, vdd)

        # Check the pins that the fallback holds
        check_pins(run, code, trim, vdd, t_on, "fallback run")
        check_pins(baseline, code, trim, vdd, t_on, "baseline run")

        # Read the ring and vctrl before and after in both runs
        windows = {"before": (t_on - BEFORE_GAP_S - BEFORE_S, t_on - BEFORE_GAP_S),
                   "after": (t_off + AFTER_DELAY_S, t_off + AFTER_DELAY_S + AFTER_S)}
        if windows["before"][0] < RESET_RELEASE_NS * 1e-9:
            raise ValueError(f"the packet began at {t_on * 1e9:.1f} ns, "
                             "too early for the window before it")
        figures = {name: window_figures(columns, windows, vdd) for name, columns in runs.items()}
    except ValueError as error:
        raise SystemExit(f"fll: {error}") from None

    # Take the ring's own drift off
    def change(quantity):
        return {name: figures[name]["after"][quantity] - figures[name]["before"][quantity]
                for name in runs}

    frequency_change, vctrl_change = change("frequency"), change("vctrl")
    step = frequency_change["fallback"] - frequency_change["baseline"]
    vctrl_step = vctrl_change["fallback"] - vctrl_change["baseline"]
    f_before = figures["fallback"]["before"]["frequency"]
    mismatch = f_before - figures["baseline"]["before"]["frequency"]
    settling = figures["fallback"]["after"]["drift"] - figures["baseline"]["after"]["drift"]
    for what, value, share in (("the runs differed before the packet", mismatch, MISMATCH_SHARE),
                               ("the step moved within the second window", settling,
                                SETTLED_SHARE)):
        if abs(value) > share * abs(step):
            raise SystemExit(f"fll: {what} by {value / 1e6:+.4f} MHz, over "
                             f"{100 * share:g} % of the step of {step / 1e6:+.3f} MHz")

    expected = model_step(kvco, current, edges, RATIO, f_before, capacitance, direction)
    error_pct = 100 * abs(step - expected) / abs(expected)
    charge = current * edges * RATIO / f_before
    log(f"fll: packet {t_on * 1e9:.1f} to {t_off * 1e9:.1f} ns, ring {f_before / 1e9:.5f} GHz, "
        f"step {step / 1e6:+.3f} MHz with the ring's own {frequency_change['baseline'] / 1e6:+.3f} "
        f"MHz taken off, against the model's {expected / 1e6:+.3f} MHz")

    print(f"step_error_pct = {error_pct:.3f}")
    print(f"step_mhz = {step / 1e6:.4f}")
    print(f"model_step_mhz = {expected / 1e6:.4f}")
    print(f"step_counts = {step / (setup.target / WINDOW_CYCLES):.4f}")
    print(f"ring_drift_mhz = {frequency_change['baseline'] / 1e6:.4f}")
    print(f"loaded_error_counts = {loaded}")
    print(f"packet_edges = {counted}")
    print(f"packet_ns = {(t_off - t_on) * 1e9:.2f}")
    print(f"band_code = {code}")
    print(f"ring_vmid_ghz = {f_mid / 1e9:.5f}")
    print(f"ring_before_ghz = {f_before / 1e9:.5f}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.2f}")
    print(f"fll_current_ua = {current * 1e6:.4f}")
    print(f"filter_c_pf = {capacitance * 1e12:.3f}")
    print(f"vctrl_step_mv = {1e3 * vctrl_step:.3f}")
    print(f"charge_error_pct = {100 * (capacitance * abs(vctrl_step) / charge - 1):.3f}")
    print(f"kvco_step_mhz_per_v = {step / vctrl_step / 1e6:.2f}")
    print(f"before_mismatch_pct = {100 * abs(mismatch / step):.3f}")
    print(f"after_settling_pct = {100 * abs(settling / step):.3f}")
    for name, seconds in cpu.items():
        print(f"cpu_minutes_{name} = {seconds / 60:.2f}")
    print(f"run_minutes = {(time.time() - started) / 60:.2f}")


if __name__ == "__main__":
    main()
