#!/usr/bin/env python3
"""Reference loss and holdover on the transistor core with the logic co-simulated."""
import argparse
import os
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import cosim  # noqa: E402
import environment  # noqa: E402
import loop  # noqa: E402
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
RATIO = 10
T_REF = loop.T_REF
FIRST_EDGE = 3e-9
RESET_RELEASE_NS = 1.0
WRITES = ((10.0, cosim.LOCK, cosim.WINDOW_16), (11.0, cosim.BAND, cosim.OVERRIDE))

# Time step
# Any XSPICE device makes ngspice lower trtol from 7 to 1 for the whole circuit,
# which halves the step on the ring's edges. The devices here are only bridges and
# the logic, so trtol is set back to the analog default and the step is left to it
# up to 40 ps.
STEP = 40e-12
TRTOL = 7

# Reference stimulus from the logic's wrapper, stopped STOP_AFTER_LOCK rising edges
# after lock is declared. Each case has a run of its own, because a returning
# reference meets the PFD still set by the unanswered divided edge, and the loop
# then slips a cycle before it can lock again.
STOP_AFTER_LOCK = 5
LOCK_ALLOWANCE = 150
FLAG_ALLOWANCE = 5

WINDOW_PERIODS = 10
HOLDOVER_PERIODS = 50

SAVE = ("v(ref)", "v(out)", "v(hold)", "v(ref_lost)", "v(logic_locked)", "v(preset)",
        "v(xcore.vctrl)", "v(xcore.xvco.pff)", "v(xcore.xvco.nff)")


def log(text):
    print(text, file=sys.stderr, flush=True)


# Measurement

def reference_stop(t, ref, vdd, period=T_REF):
    """Last reference edge and whether it rose, once the reference has stopped.

    The reference must have run for ten periods and then been quiet for at
    least one and a half periods before the end of the run.
    """
    rises = measure.rising_edges(t, ref, vdd / 2)
    falls = measure.falling_edges(t, ref, vdd / 2)
    if rises.size < 10:
        raise ValueError(f"the reference rose {rises.size} times, need 10")
    last = max(rises[-1], falls[-1] if falls.size else -np.inf)
    if t[-1] - last < 1.5 * period:
        raise ValueError(f"the reference was still running {(t[-1] - last) / period:.2f} "
                         "periods before the end of the run")
    return float(last), bool(last == rises[-1])


def first_rise(t, v, level, after):
    """First time v rises through level after a time."""
    edges = measure.rising_edges(t, v, level)
    edges = edges[edges > after]
    if edges.size == 0:
        raise ValueError(f"no rise through {level:.3g} V after {after:.4g} s")
    return float(edges[0])


def mean_frequency(edges, start, stop, minimum=5):
    """Mean frequency of the edges that lie within [start, stop]."""
    if not stop > start:
        raise ValueError(f"empty window {start:.4g} to {stop:.4g} s")
    edges = np.asarray(edges, dtype=float)
    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size < minimum:
        raise ValueError(f"{inside.size} edges from {start:.4g} to {stop:.4g} s, need {minimum}")
    if np.any(np.diff(inside) <= 0):
        raise ValueError("edges are not strictly increasing")
    return (inside.size - 1) / (inside[-1] - inside[0])


def window_mean(t, x, start, stop):
    """Time-weighted mean of x over [start, stop], which must lie inside the trace."""
    t, x = measure._waveform(t, x, "trace")
    if not t[0] <= start < stop <= t[-1]:
        raise ValueError(f"window {start:.4g} to {stop:.4g} s lies outside the trace")
    grid = np.linspace(start, stop, 2001)
    return float(np.trapezoid(np.interp(grid, t, x), grid) / (stop - start))


def flag_time(t, flag, vdd, stop_edge, period=T_REF):
    """Periods from the last reference edge to the flag's rise."""
    return (first_rise(t, flag, vdd / 2, stop_edge) - stop_edge) / period


def holdover(t, out, vdd, stop_edge, flag_edge, period=T_REF,
             window=WINDOW_PERIODS, span=HOLDOVER_PERIODS):
    """Mean output frequency before the stop and at the end of the holdover window.

    The lock window is the window periods before the last reference edge and
    the holdover window ends span periods after the flag.
    """
    if flag_edge <= stop_edge:
        raise ValueError("the flag rose before the reference stopped")
    if t[-1] < flag_edge + span * period:
        raise ValueError(f"the run ends {(flag_edge + span * period - t[-1]) / period:.1f} "
                         "periods before the holdover window does")
    edges = measure.rising_edges(t, out, vdd / 2)
    locked = mean_frequency(edges, stop_edge - window * period, stop_edge)
    end = flag_edge + span * period
    held = mean_frequency(edges, end - window * period, end)
    return locked, held


def worst(values):
    """Largest of the cases' figures, which must all be numbers."""
    values = [float(value) for value in values]
    if not values or not all(np.isfinite(values)):
        raise ValueError(f"cannot pick the worst of {values}")
    return max(values)


# Run

def parse_arguments():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--step", type=float, default=STEP, help="largest time step, seconds")
    parser.add_argument("--trtol", type=float, default=TRTOL,
                        help="truncation error tolerance, 1 being what XSPICE sets by itself")
    parser.add_argument("--band", type=int, help="skip the search with this band (hand runs)")
    parser.add_argument("--vctrl", type=float, help="lock voltage with --band (hand runs)")
    parser.add_argument("--tag", default="", help="suffix of the hand run's folder")
    arguments = parser.parse_args()
    if (arguments.band is None) != (arguments.vctrl is None):
        parser.error("--band and --vctrl go together")
    if arguments.band is not None and "SIGNOFF_DIR" in os.environ:
        parser.error("the sign-off run finds its own lock point")
    return arguments


def make_setup(arguments):
    if "SIGNOFF_HEADER" in os.environ:
        header, netlist, folder, corner, vdd = environment.signoff_environment("refloss")
    else:
        corner = arguments.corner
        header = ROOT / "build" / "headers" / f"{corner}.spice"
        netlist = ROOT / "build" / "headers" / "cells.spice"
        folder = ROOT / "build" / "refloss" / f"{corner}{arguments.tag}"
        vdd = {"tt": 1.8, "ss": 1.71, "ff": 1.89}[corner]
    return loop.Setup(corner, RATIO, header, netlist, folder, vdd)


def simulate_cases(setup, decks):
    """Run the cases' decks side by side and return their columns and CPU seconds."""
    jobs = {}
    for name, (path, data) in decks.items():
        handle = open(setup.folder / f"{path.stem}.log", "w")
        jobs[name] = (subprocess.Popen(["ngspice", "-b", str(path)], cwd=setup.folder,
                                       stdout=handle, stderr=subprocess.STDOUT), handle)
    results = {}
    for name, (process, handle) in jobs.items():
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        handle.close()
        results[name] = (process.returncode, usage.ru_utime + usage.ru_stime)

    # Check every run before reading any
    columns = {}
    for name, (path, data) in decks.items():
        code, cpu = results[name]
        text = (setup.folder / f"{path.stem}.log").read_text()
        errors = [line.strip() for line in text.splitlines() if line.lstrip().startswith("Error")]
        if code != 0 or errors or not data.is_file():
            reason = errors[0] if errors else f"exit code {code}"
            raise SystemExit(f"refloss: ngspice failed on {path.name} ({reason}), see {path.stem}.log")
        columns[name] = (measure.read_wrdata(data, single_scale=True), cpu)
    return columns


def measure_case(name, columns, vdd):
    """Stop, hold and flag times of one case from its run."""
    t, ref, hold, ref_lost, locked = (columns[:, 0], columns[:, 1], columns[:, 3],
                                      columns[:, 4], columns[:, 5])
    try:
        stop_edge, rose = reference_stop(t, ref, vdd)
    except ValueError as error:
        raise SystemExit(f"refloss: {name} case: {error}, so lock was not declared "
                         f"within {LOCK_ALLOWANCE} periods") from None
    if rose != (name == "rising"):
        raise SystemExit(f"refloss: {name} case: the reference stopped after a "
                         f"{'rising' if rose else 'falling'} edge")
    if np.interp(stop_edge, t, locked) < vdd / 2:
        raise SystemExit(f"refloss: {name} case: locked was low at the stop, "
                         "so the monitor was not armed")
    try:
        flag = flag_time(t, ref_lost, vdd, stop_edge)
        held = flag_time(t, hold, vdd, stop_edge)
    except ValueError as error:
        raise SystemExit(f"refloss: {name} case: {error}") from None
    log(f"refloss: {name} stop at {stop_edge * 1e9:.2f} ns, hold after {held:.2f} "
        f"and flag after {flag:.2f} periods")
    return {"stop": stop_edge, "flag": flag, "hold": held}


def main():
    environment.report_cpu_time()
    arguments = parse_arguments()
    setup = make_setup(arguments)
    vdd = setup.vdd
    started = time.time()
    log(f"refloss: corner {setup.corner}, folder {setup.folder}")

    # Find the band and lock voltage open loop
    if arguments.band is None:
        code, seen = loop.search_band(setup)
        vlock, _, _ = loop.search_voltage(setup, code, seen[code])
    else:
        code, vlock = arguments.band, arguments.vctrl
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    search_cpu = usage.ru_utime + usage.ru_stime
    search_seconds = time.time() - started
    log(f"refloss: band {code}, lock voltage {vlock:.4f} V ({search_seconds / 60:.1f} min)")

    # Stop after a falling edge, and after a rising edge with the holdover window
    writes = [(at, address, data | (code if address == cosim.BAND else 0))
              for at, address, data in WRITES]
    decks = {}
    for name, high, after_flag in (("falling", False, 1), ("rising", True, HOLDOVER_PERIODS + 1)):
        reference = {"REFERENCE_FIRST_NS": FIRST_EDGE * 1e9, "REFERENCE_PERIOD_NS": T_REF * 1e9,
                     "STOP_AFTER_LOCK": STOP_AFTER_LOCK, "STOP_HIGH": high,
                     "LOCK_ALLOWANCE": LOCK_ALLOWANCE, "FLAG_ALLOWANCE": FLAG_ALLOWANCE,
                     "FINISH_AFTER_FLAG": after_flag}
        vvp = cosim.build(setup.folder, writes, RESET_RELEASE_NS, reference, name)
        longest = FIRST_EDGE + (LOCK_ALLOWANCE + FLAG_ALLOWANCE + after_flag + 2) * T_REF
        decks[name] = cosim.core_deck(setup, name, vlock, longest, None, arguments.step, SAVE,
                                      vvp=vvp,
                                      control=[f"set xtrtol={arguments.trtol:g}"])
    log(f"refloss: both cases run until the logic finishes them, at steps up to "
        f"{arguments.step * 1e12:.0f} ps with trtol {arguments.trtol:g}")
    transient_started = time.time()
    runs = simulate_cases(setup, decks)
    transient_seconds = time.time() - transient_started
    log(f"refloss: transients took {transient_seconds / 60:.1f} min")
    cases = {name: measure_case(name, runs[name][0], vdd) for name in decks}

    # Holdover after the rising stop
    t, _, out, _, _, _, _, vctrl, pff, nff = runs["rising"][0].T
    rising = cases["rising"]
    flag_edge = rising["stop"] + rising["flag"] * T_REF
    try:
        f_locked, f_held = holdover(t, out, vdd, rising["stop"], flag_edge)
    except ValueError as error:
        raise SystemExit(f"refloss: holdover: {error}") from None
    lock_window = (rising["stop"] - WINDOW_PERIODS * T_REF, rising["stop"])
    held_window = (flag_edge + (HOLDOVER_PERIODS - WINDOW_PERIODS) * T_REF,
                   flag_edge + HOLDOVER_PERIODS * T_REF)
    change = {name: 1e3 * (window_mean(t, trace, *held_window) - window_mean(t, trace, *lock_window))
              for name, trace in (("vctrl", vctrl), ("pff", pff), ("nff", nff))}
    drift = 100 * (f_held / f_locked - 1)

    print(f"flag_periods = {worst(case['flag'] for case in cases.values()):.3f}")
    print(f"drift_pct = {abs(drift):.3f}")
    for name, case in cases.items():
        print(f"flag_periods_{name} = {case['flag']:.3f}")
        print(f"hold_periods_{name} = {case['hold']:.3f}")
    print(f"lock_frequency_ghz = {f_locked / 1e9:.5f}")
    print(f"holdover_frequency_ghz = {f_held / 1e9:.5f}")
    print(f"lock_offset_pct = {100 * (f_locked / setup.target - 1):.3f}")
    print(f"vctrl_change_mv = {change['vctrl']:.2f}")
    print(f"pff_change_mv = {change['pff']:.2f}")
    print(f"nff_change_mv = {change['nff']:.2f}")
    print(f"band_code = {code}")
    print(f"vlock_v = {vlock:.4f}")
    print(f"search_minutes = {search_seconds / 60:.2f}")
    print(f"search_cpu_minutes = {search_cpu / 60:.2f}")
    print(f"transient_minutes = {transient_seconds / 60:.2f}")
    for name, (_, cpu) in runs.items():
        print(f"cpu_minutes_{name} = {cpu / 60:.2f}")
    print(f"cpu_minutes = {(search_cpu + sum(cpu for _, cpu in runs.values())) / 60:.2f}")
    print(f"run_minutes = {(time.time() - started) / 60:.2f}")


if __name__ == "__main__":
    main()
