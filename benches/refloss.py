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
RESET_RELEASE_NS = 1.0

# Time step
# Any XSPICE device makes ngspice lower trtol from 7 to 1 for the whole circuit,
# which halves the step on the ring's edges. The devices here are only bridges and
# the logic, so trtol is set back to the analog default, with 50 steps a cycle.
STEP = 20e-12
TRTOL = 7

# Locked start
# The core starts at the lock point, and the logic starts tracking its band
# with locked already set, so neither the preset loop nor the lock windows
# are simulated. Until the reference domain leaves reset the sequencer's pins
# are forced to those of tracking with the pump held, and the pump is
# released at the third reference edge. That edge is placed on a divided edge
# of a held run of the same deck, so the loop starts with no phase error.
SEQUENCER = "logic_under_test.control"
DETECTOR = "logic_under_test.detect"
FORCED = (("enable_o", "1'b1"), ("preset", "1'b0"), ("hold", "1'b1"))
HELD_FIRST_EDGE = 3e-9
HELD_STOP = 40e-9
PINS_SETTLED = 1e-9
EARLIEST_REFERENCE = 5e-9
RELEASE_EDGE = 2
HELD_SAVE = ("v(ref)", "v(xcore.fb)", "v(logic_hold)", "v(logic_enable)", "v(logic_five)",
             "v(logic_preset)", "v(logic_band0)", "v(logic_band1)", "v(logic_band2)",
             "v(logic_band3)", "v(logic_band4)")

# Reference stimulus from the logic's wrapper, stopped at the STOP_AFTER_LOCK-th
# rising edge that finds locked high, seven periods after the pump is released.
# Each case has a run of its own, because a returning reference meets the PFD
# still set by the unanswered divided edge, and the loop then slips a cycle
# before it can lock again.
STOP_AFTER_LOCK = 8
LOCK_ALLOWANCE = 12
FLAG_ALLOWANCE = 5

LOCK_PERIODS = 5
WINDOW_PERIODS = 10
HOLDOVER_PERIODS = 50

SAVE = ("v(ref)", "v(out)", "v(hold)", "v(ref_lost)", "v(logic_locked)", "v(logic_preset)",
        "v(xcore.vctrl)", "v(xcore.xvco.pff)", "v(xcore.xvco.nff)", "v(logic_finish)",
        "v(xcore.fb)")
COLUMNS = ("t",) + tuple(name[2:-1].split(".")[-1] for name in SAVE)


def log(text):
    print(text, file=sys.stderr, flush=True)


# Run checks

def read_case(log_text, data, vdd, what):
    """Columns of one case by name, from a run that the logic's finish ended.

    The "stop when" on finish ends the run with ngspice's interrupt message,
    so only that message is allowed, and finish must be high in the last
    sample, since a run that ends without it did not finish its case.
    """
    measure.check_run_log(log_text, what, interrupt_allowed=True)
    columns = measure.read_wrdata(data, single_scale=True)
    if columns.shape[1] != len(COLUMNS):
        raise ValueError(f"{what}: {columns.shape[1]} columns in {Path(data).name}, "
                         f"expected {len(COLUMNS)}")
    named = dict(zip(COLUMNS, columns.T))
    if named["logic_finish"][-1] < vdd / 2:
        raise ValueError(f"{what}: the data end at {named['t'][-1] * 1e9:.2f} ns "
                         "with the logic's finish low")
    return named


def read_held_run(log_text, data, vdd, code, stop=HELD_STOP, what="refloss held run"):
    """Columns of the held run by name, which must reach its stop with the logic tracking code.

    Nothing ends this run early, so ngspice's interrupt message fails it too.
    """
    measure.check_run_log(log_text, what)
    columns = measure.read_wrdata(data, single_scale=True)
    names = ("t",) + tuple(name[2:-1].split(".")[-1] for name in HELD_SAVE)
    if columns.shape[1] != len(names):
        raise ValueError(f"{what}: {columns.shape[1]} columns in {Path(data).name}, "
                         f"expected {len(names)}")
    named = dict(zip(names, columns.T))
    measure.check_run_end(named["t"], stop, what)

    # Check the logic's levels once they have arrived
    levels = {"hold": vdd, **static_levels(code, vdd)}
    settled = named["t"] >= PINS_SETTLED
    for name, level in levels.items():
        trace = named[f"logic_{name}"]
        wrong = settled & ((trace < vdd / 2) if level > vdd / 2 else (trace > vdd / 2))
        if np.any(wrong):
            raise ValueError(f"{what}: the logic's {name} was {'low' if level else 'high'} "
                             f"at {named['t'][np.argmax(wrong)] * 1e9:.2f} ns")
    return named


# Locked start

def locked_schedule(code, first_edge, reset_release_ns=RESET_RELEASE_NS, held=False):
    """Lines of the wrapper's schedule that start the logic tracking band code, locked.

    Until the reference domain has left reset, half a period after its second
    edge, the pins of tracking are forced with the pump held. The sequencer is
    then set to tracking, the detector to locked, and the pins let go, so the
    sequencer releases the pump at the third edge. A held schedule keeps the
    pins forced for the whole run.
    """
    if not 0 <= code <= 31:
        raise ValueError(f"band code {code} out of range")
    pins = FORCED + (("band", f"5'd{code}"),)
    lines = [f"force {SEQUENCER}.{name} = {value};" for name, value in pins]
    lines += [f"wait_until({reset_release_ns:.3f});", "rst_n = 1'b1;"]
    if held:
        return lines
    start_ns = (first_edge + (RELEASE_EDGE - 0.5) * T_REF) * 1e9
    lines += [f"wait_until({start_ns:.3f});",
              f"{SEQUENCER}.state = {SEQUENCER}.TRACK;",
              f"{SEQUENCER}.track = 1'b1;",
              f"{DETECTOR}.locked = 1'b1;"]
    lines += [f"release {SEQUENCER}.{name};" for name, _ in pins]
    return lines


def static_levels(code, vdd):
    """Levels of the pins that the logic holds still while it tracks band code."""
    levels = {"enable": vdd, "five": vdd, "preset": 0.0}
    levels.update({f"band{bit}": vdd * ((code >> bit) & 1) for bit in range(5)})
    return levels


def tie_pins(deck, levels, bench="refloss"):
    """Drive each named pin from a bench source at its level, its logic buffer moved to a spare node."""
    path, data = deck
    text = path.read_text()
    for name, level in levels.items():
        line = f"xlogic_buf_{name} logic_{name} 0 0 vbench vbench {name} sky130_fd_sc_hd__buf_2\n"
        if text.count(line) != 1:
            raise SystemExit(f"{bench}: no single logic buffer on {name} in {path.name}")
        spare = line.replace(f" {name} sky130", f" {name}_spare sky130")
        text = text.replace(line, spare + loop.pin_driver(name, f"dc {level:.4f}"))
    path.write_text(text)
    return path, data


def tie_static_pins(deck, code, vdd):
    """Drive the pins that tracking never moves from bench sources, and start with the pump held.

    The bridges hold every pin low at the operating point and for half a
    nanosecond after it, which leaves the bias and the ring settling for
    tens of nanoseconds (the ring ran about 0.5 % slow over the first 40 ns
    at tt). These pins therefore come from bench sources at the logic's
    levels, the logic's own buffers each drive a spare node, and the held
    run checks that the logic agrees. Hold stays with the logic, and is
    held at the operating point.
    """
    path, data = tie_pins(deck, static_levels(code, vdd))
    text = path.read_text()
    if text.count("\n.control\n") != 1:
        raise SystemExit(f"refloss: no single control block in {path.name}")
    text = text.replace("\n.control\n", f"\n.ic v(hold)={vdd:.4f}\n.control\n")
    path.write_text(text)
    return path, data


def first_reference(t, ref, fb, vdd, first_edge=HELD_FIRST_EDGE, earliest=EARLIEST_REFERENCE):
    """Wrapper time of the first reference edge, so that the pump's release meets a divided edge.

    The held run's reference starts at first_edge, which gives the delay from
    the wrapper to the core's ref pin. The divided edge is taken where the
    pump is released rather than at the first edge, because the ring is still
    settling from its start then (0.5 % slow in its first period at ff).
    Returns that time and the delay.
    """
    ref_edges = measure.rising_edges(t, ref, vdd / 2)
    ref_edges = ref_edges[ref_edges > first_edge]
    if ref_edges.size == 0:
        raise ValueError("the reference never reached the core in the held run")
    delay = float(ref_edges[0] - first_edge)
    if not 0 < delay < T_REF / 4:
        raise ValueError(f"the reference took {delay * 1e9:.3f} ns to reach the core")
    lead = RELEASE_EDGE * T_REF + delay
    fb_edges = measure.rising_edges(t, fb, vdd / 2)
    fb_edges = fb_edges[fb_edges - lead >= earliest]
    if fb_edges.size == 0:
        raise ValueError(f"no divided edge {lead * 1e9:.1f} ns after {earliest * 1e9:.0f} ns "
                         "in the held run")
    return float(fb_edges[0] - lead), delay


def build_logic(folder, name, schedule, reference):
    """Compile the logic with its schedule and reference into folder/NAME.vvp."""
    if cosim.shutil.which("iverilog") is None:
        raise SystemExit("refloss: iverilog not found")
    folder = Path(folder)
    (folder / "cosim_writes.svh").write_text("\n".join(schedule) + "\n")
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv")) + [str(cosim.WRAPPER)]
    target = folder / f"{name}.vvp"
    log_path = folder / f"{name}_iverilog.log"
    result = subprocess.run(["iverilog", "-g2012", "-s", "pll_control_cosim",
                             *cosim.reference_parameters(reference),
                             "-I", str(ROOT / "rtl"), "-I", str(folder), "-o", str(target)]
                            + sources, capture_output=True, text=True)
    log_path.write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not target.is_file():
        raise SystemExit(f"refloss: iverilog failed, see {log_path}")
    return target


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
             window=WINDOW_PERIODS, span=HOLDOVER_PERIODS, lock_window=LOCK_PERIODS):
    """Mean output frequency before the stop and at the end of the holdover window.

    The lock window is the lock_window periods before the last reference edge
    and the holdover window, window periods long, ends span periods after the
    flag.
    """
    if flag_edge <= stop_edge:
        raise ValueError("the flag rose before the reference stopped")
    if t[-1] < flag_edge + span * period:
        raise ValueError(f"the run ends {(flag_edge + span * period - t[-1]) / period:.1f} "
                         "periods before the holdover window does")
    edges = measure.rising_edges(t, out, vdd / 2)
    locked = mean_frequency(edges, stop_edge - lock_window * period, stop_edge)
    end = flag_edge + span * period
    held = mean_frequency(edges, end - window * period, end)
    return locked, held


def phase_error_at_stop(t, ref, fb, vdd, stop_edge, periods=LOCK_PERIODS):
    """Largest divided-edge offset from the reference over the last periods before the stop."""
    ref_edges = measure.rising_edges(t, ref, vdd / 2)
    ref_edges = ref_edges[(ref_edges > stop_edge - (periods + 0.5) * T_REF)
                          & (ref_edges <= stop_edge + T_REF / 4)]
    fb_edges = measure.rising_edges(t, fb, vdd / 2)
    if ref_edges.size < periods or fb_edges.size == 0:
        raise ValueError(f"{ref_edges.size} reference edges before the stop, need {periods}")
    _, offsets = measure.edge_offsets(ref_edges, fb_edges)
    return float(np.max(np.abs(offsets)))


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
        folder = ROOT / "build" / "refloss" / f"{corner}{arguments.tag}"
        folder.mkdir(parents=True, exist_ok=True)
        netlist = environment.with_levels(ROOT / "build" / "headers" / "cells.spice", folder)
        vdd = {"tt": 1.8, "ss": 1.71, "ff": 1.89}[corner]
    return loop.Setup(corner, RATIO, header, netlist, folder, vdd)


def simulate(setup, decks):
    """Run decks side by side and return each one's log text and CPU seconds."""
    jobs = {}
    for name, (path, data) in decks.items():
        data.unlink(missing_ok=True)
        handle = open(setup.folder / f"{path.stem}.log", "w")
        jobs[name] = (subprocess.Popen(["ngspice", "-b", str(path)], cwd=setup.folder,
                                       stdout=handle, stderr=subprocess.STDOUT), handle)
    results = {}
    for name, (process, handle) in jobs.items():
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        handle.close()
        results[name] = (process.returncode, usage.ru_utime + usage.ru_stime)

    # Check every exit code before reading any run
    for name, (path, _) in decks.items():
        if results[name][0] != 0:
            raise SystemExit(f"refloss: ngspice exited with {results[name][0]} on {path.name}, "
                             f"see {path.stem}.log")
    return {name: ((setup.folder / f"{path.stem}.log").read_text(), results[name][1])
            for name, (path, _) in decks.items()}


def read_cases(setup, decks, runs):
    """Columns of every case by name, once each run has passed its checks."""
    columns = {}
    for name, (path, data) in decks.items():
        text, cpu = runs[name]
        try:
            columns[name] = (read_case(text, data, setup.vdd, f"refloss {name} case"), cpu)
        except ValueError as error:
            raise SystemExit(f"refloss: {error}, see {path.stem}.log") from None
    return columns


def measure_case(name, columns, vdd):
    """Stop, hold and flag times of one case from its run."""
    t, ref, hold, ref_lost, locked = (columns["t"], columns["ref"], columns["hold"],
                                      columns["ref_lost"], columns["logic_locked"])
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

    # Place the reference on the divided clock of a held run
    control = [f"set xtrtol={arguments.trtol:g}"]
    held_reference = {"REFERENCE_FIRST_NS": HELD_FIRST_EDGE * 1e9,
                      "REFERENCE_PERIOD_NS": T_REF * 1e9, "LOCK_ALLOWANCE": LOCK_ALLOWANCE}
    vvp = build_logic(setup.folder, "held", locked_schedule(code, HELD_FIRST_EDGE, held=True),
                      held_reference)
    held_deck = cosim.core_deck(setup, "held", vlock, HELD_STOP, None, arguments.step,
                                HELD_SAVE, vvp=vvp, control=control)
    held_deck = tie_static_pins(held_deck, code, vdd)
    held_text, held_cpu = simulate(setup, {"held": held_deck})["held"]
    try:
        held_run = read_held_run(held_text, held_deck[1], vdd, code)
        first_edge, delay = first_reference(held_run["t"], held_run["ref"], held_run["fb"], vdd)
    except ValueError as error:
        raise SystemExit(f"refloss: {error}, see held.log") from None
    log(f"refloss: held run took {held_cpu:.0f} CPU seconds, first reference edge at "
        f"{first_edge * 1e9:.3f} ns, {delay * 1e12:.0f} ps before the core's ref pin")

    # Stop after a falling edge, and after a rising edge with the holdover window
    decks = {}
    for name, high, after_flag in (("falling", False, 1), ("rising", True, HOLDOVER_PERIODS + 1)):
        reference = {"REFERENCE_FIRST_NS": first_edge * 1e9, "REFERENCE_PERIOD_NS": T_REF * 1e9,
                     "STOP_AFTER_LOCK": STOP_AFTER_LOCK, "STOP_HIGH": high,
                     "LOCK_ALLOWANCE": LOCK_ALLOWANCE, "FLAG_ALLOWANCE": FLAG_ALLOWANCE,
                     "FINISH_AFTER_FLAG": after_flag}
        vvp = build_logic(setup.folder, name, locked_schedule(code, first_edge), reference)
        longest = first_edge + (LOCK_ALLOWANCE + FLAG_ALLOWANCE + after_flag + 2) * T_REF
        decks[name] = tie_static_pins(
            cosim.core_deck(setup, name, vlock, longest, None, arguments.step, SAVE, vvp=vvp,
                            control=control), code, vdd)
    log(f"refloss: both cases run from lock until the logic finishes them, at steps up to "
        f"{arguments.step * 1e12:.0f} ps with trtol {arguments.trtol:g}")
    transient_started = time.time()
    runs = read_cases(setup, decks, simulate(setup, decks))
    transient_seconds = time.time() - transient_started
    log(f"refloss: transients took {transient_seconds / 60:.1f} min")
    cases = {name: measure_case(name, runs[name][0], vdd) for name in decks}

    # Holdover after the rising stop
    rising_run = runs["rising"][0]
    t, out = rising_run["t"], rising_run["out"]
    rising = cases["rising"]
    flag_edge = rising["stop"] + rising["flag"] * T_REF
    try:
        f_locked, f_held = holdover(t, out, vdd, rising["stop"], flag_edge)
    except ValueError as error:
        raise SystemExit(f"refloss: holdover: {error}") from None
    lock_window = (rising["stop"] - LOCK_PERIODS * T_REF, rising["stop"])
    held_window = (flag_edge + (HOLDOVER_PERIODS - WINDOW_PERIODS) * T_REF,
                   flag_edge + HOLDOVER_PERIODS * T_REF)
    change = {name: 1e3 * (window_mean(t, trace, *held_window) - window_mean(t, trace, *lock_window))
              for name, trace in ((name, rising_run[name]) for name in ("vctrl", "pff", "nff"))}
    phase_error = worst(phase_error_at_stop(run["t"], run["ref"], run["fb"], vdd, cases[name]["stop"])
                        for name, (run, _) in runs.items())

    # Take N times the reference as the baseline, which a locked loop holds exactly
    drift = 100 * (f_held / setup.target - 1)
    drift_from_lock_window = 100 * (f_held / f_locked - 1)

    print(f"flag_periods = {worst(case['flag'] for case in cases.values()):.3f}")
    print(f"drift_pct = {abs(drift):.3f}")
    for name, case in cases.items():
        print(f"flag_periods_{name} = {case['flag']:.3f}")
        print(f"hold_periods_{name} = {case['hold']:.3f}")
    print(f"drift_from_lock_window_pct = {abs(drift_from_lock_window):.3f}")
    print(f"lock_frequency_ghz = {f_locked / 1e9:.5f}")
    print(f"holdover_frequency_ghz = {f_held / 1e9:.5f}")
    print(f"lock_offset_pct = {100 * (f_locked / setup.target - 1):.3f}")
    print(f"phase_error_at_stop_ps = {phase_error * 1e12:.1f}")
    print(f"vctrl_change_mv = {change['vctrl']:.2f}")
    print(f"pff_change_mv = {change['pff']:.2f}")
    print(f"nff_change_mv = {change['nff']:.2f}")
    print(f"band_code = {code}")
    print(f"vlock_v = {vlock:.4f}")
    print(f"first_reference_ns = {first_edge * 1e9:.3f}")
    print(f"search_minutes = {search_seconds / 60:.2f}")
    print(f"search_cpu_minutes = {search_cpu / 60:.2f}")
    print(f"held_cpu_minutes = {held_cpu / 60:.2f}")
    print(f"transient_minutes = {transient_seconds / 60:.2f}")
    for name, (_, cpu) in runs.items():
        print(f"cpu_minutes_{name} = {cpu / 60:.2f}")
    print(f"run_minutes = {(time.time() - started) / 60:.2f}")


if __name__ == "__main__":
    main()
