#!/usr/bin/env python3
"""Closed-loop bench of the PLL core.

Run by `signoff` as a command bench (SIGNOFF_* set), or by hand:
    benches/loop.py --corner tt [--ratio 8] [--behavioural vco,pfd]
"""
import argparse
import atexit
import os
import re
import subprocess
import sys
import time
import weakref
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import environment  # noqa: E402
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CELLS = ["bias", "pfd", "charge_pump", "loop_filter", "vco", "phase_splitter",
         "steering_divider", "divider45", "clock_mux", "output_driver"]
KIT_CELLS = ("sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__inv_1")
F_REF = 100e6
T_REF = 1 / F_REF
# Nearly every step of the closed loop sits at this cap, so its cost is linear in it.
# At tt, 35 and 30 steps a cycle read the static error as 11.6 and 9.8 ps against
# 0.4 ps at 50, and the spur as -76 and -80 dBc against -67, so 50 stays.
STEPS_PER_CYCLE = 50
WINDOW_LOCK = 20
WINDOW_SPUR = 30
PHASE_ERROR = 1.5e-9
# Time allowed to settle after hold is released; the loop settled in 405, 455
# and 355 ns at tt, ss and ff in the clean-clone sign-off run of commit f89eccf
SETTLE_LIMIT = 0.65e-6
OPEN_LOOP_STOP = 28e-9
OPEN_LOOP_FROM = 12e-9
PHASE_STOP = 45e-9
PHASE_FROM = 5e-9
WINDOW_MARGIN = 0.45
# Preset falls this early in a run that starts the floor from the search's state
PRESET_FALL = 2e-9


def log(text):
    print(text, file=sys.stderr, flush=True)


def parse_arguments():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--ratio", type=int, choices=(8, 10), default=10)
    parser.add_argument("--behavioural", default="",
                        help="comma-separated cells to replace by their behavioural models")
    parser.add_argument("--tag", default="", help="suffix of the run folder")
    parser.add_argument("--settle", type=float, default=SETTLE_LIMIT,
                        help="closed-loop time allowed after hold is released, in seconds")
    parser.add_argument("--search-floor", action="store_true",
                        help="start the closed loop with preset high, as the band search leaves "
                             "the ring's floor, and release it at once")
    parser.add_argument("--lock-only", action="store_true",
                        help=f"end the run {WINDOW_LOCK} reference cycles after the settle time, "
                             "and leave out the spur and power")
    return parser.parse_args()


class Setup:
    """Where a run of the core happens and what it includes."""

    def __init__(self, corner, ratio, header, netlist, folder, vdd, behavioural=()):
        self.corner = corner
        self.ratio = ratio
        self.target = F_REF * ratio
        self.behavioural = list(behavioural)
        unknown = set(self.behavioural) - set(CELLS)
        if unknown:
            raise SystemExit(f"loop: no such cell {sorted(unknown)}")
        self.header = Path(header)
        self.folder = Path(folder)
        self.vdd = vdd
        if not self.header.is_file():
            raise SystemExit(f"loop: no header {self.header}")
        self.folder.mkdir(parents=True, exist_ok=True)
        self.core = self._write_core()
        self.netlist = Path(netlist) if netlist is not None else self._write_netlist()
        self.kit = environment.kit_cells(KIT_CELLS, self.header, self.netlist, self.folder)
        self.open_loop = None

    def _write_core(self):
        text = (ROOT / "circuits" / "pll_core.spice").read_text()
        for name in self.behavioural:
            text, count = re.subn(rf"^(x\w+ .*) {name}$", rf"\1 {name}_behav", text, flags=re.M)
            if count != 1:
                raise SystemExit(f"loop: {name} is instantiated {count} times in pll_core")
        if self.behavioural:
            text = f".include {ROOT / 'benches' / 'behavioural.spice'}\n" + text
        path = self.folder / "pll_core.spice"
        path.write_text(text)
        return path

    def _write_netlist(self):
        parts = [(ROOT / "circuits" / f"{name}.spice").read_text()
                 for name in CELLS if name not in self.behavioural]
        path = self.folder / "cells.spice"
        path.write_text("\n".join(parts))
        return path


def setup_from_arguments(arguments):
    """A run set up by the sign-off command's environment, or by hand under build/loop."""
    behavioural = [name for name in arguments.behavioural.split(",") if name]
    if "SIGNOFF_HEADER" in os.environ:
        header, netlist, folder, _, vdd = environment.signoff_environment("loop")
    else:
        header = ROOT / "build" / "headers" / f"{arguments.corner}.spice"
        folder = ROOT / "build" / "loop" / f"{arguments.corner}-n{arguments.ratio}{arguments.tag}"
        netlist = None
        vdd = {"tt": 1.8, "ss": 1.71, "ff": 1.89}[arguments.corner]
    return Setup(arguments.corner, arguments.ratio, header, netlist, folder, vdd, behavioural)


def pin_driver(name, source):
    """A bench source behind a kit buffer, as the logic would drive the pin."""
    return (f"v{name}_source {name}_source 0 {source}\n"
            f"xbuf_{name} {name}_source 0 0 vbench vbench {name} sky130_fd_sc_hd__buf_2\n")


def core_lines(setup, title, code, ref=None, release=None, preset_fall=None):
    """Title, includes, supplies, pins and the core with its loads, before any initial condition."""
    vdd = setup.vdd
    edge = 60e-12

    lines = core_head(setup, f"Loop bench, {title}")

    # Drive the static pins
    static = {"reset_b": 1, "preset": 0, "bypass": 0, "ref_lost": 0, "trim0": 0, "trim1": 0,
              "five": 1 if setup.ratio == 10 else 0}
    for bit in range(5):
        static[f"band{bit}"] = (code >> bit) & 1
    for name, level in static.items():
        if name == "preset" and preset_fall is not None:
            lines.append(pin_driver(name, f"pwl(0 {vdd} {preset_fall} {vdd} {preset_fall + edge} 0)"))
        else:
            lines.append(pin_driver(name, f"dc {level * vdd}"))

    # Start the ring from one stage held low, so that it leaves its balanced operating point
    lines.append(pin_driver("enable", f"dc {vdd}"))
    if release is None:
        lines.append(pin_driver("hold", f"dc {vdd}"))
    else:
        lines.append(pin_driver("hold", f"pwl(0 {vdd} {release} {vdd} {release + edge} 0)"))
    if ref is None:
        lines.append(pin_driver("ref", "dc 0"))
    elif isinstance(ref, str):
        lines.append(pin_driver("ref", ref))
    else:
        lines.append(pin_driver("ref", f"pulse(0 {vdd} {ref} {edge} {edge} "
                                       f"{T_REF / 2 - edge} {T_REF})"))

    return lines + core_with_loads()


def core_head(setup, title):
    """Title, includes, solver and supplies of a deck around the core."""
    # Solve with KLU, which runs the core 1.4 to 1.6 times as fast as Sparse, to the same waveforms
    return [f"* {title}",
            f".include {setup.header}",
            f".include {setup.netlist}",
            f".include {setup.core}",
            setup.kit,
            ".options method=trap klu",
            f"vip vdd 0 {setup.vdd}",
            f"vbench vbench 0 {setup.vdd}"]


def core_with_loads():
    """The core, a kit inverter on each output that the logic reads, and the lane clock spine."""
    return ["xcore ref enable reset_b preset hold bypass five band0 band1 band2 band3 band4 "
            "trim0 trim1 ref_lost fb_o up_o down_o out vdd 0 pll_core",
            "xload_fb fb_o 0 0 vbench vbench fb_load sky130_fd_sc_hd__inv_1",
            "xload_up up_o 0 0 vbench vbench up_load sky130_fd_sc_hd__inv_1",
            "xload_down down_o 0 0 vbench vbench down_load sky130_fd_sc_hd__inv_1",
            "xspine out 0 sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2"]


def time_step(setup):
    return 1 / (setup.target * 1.3 * STEPS_PER_CYCLE)


def deck(setup, title, code, vctrl, stop, ref=None, release=None, save=(), preset_fall=None):
    """The whole core with its pins driven through kit buffers.

    ref is the first reference edge of a steady pulse train, or a source
    specification such as a PWL that places every edge. With preset_fall,
    preset is high at the operating point and falls then.
    """
    lines = core_lines(setup, title, code, ref, release, preset_fall)
    lines.append(f".ic v(xcore.vctrl)={vctrl:.6f} v(xcore.xlf.nr)={vctrl:.6f}"
                 + ("" if "vco" in setup.behavioural else " v(xcore.xvco.o1)=0"))

    step = time_step(setup)
    data = setup.folder / f"{title}.dat"
    vectors = " ".join(save)
    lines += [".control",
              "set num_threads=1",
              "set wr_singlescale",
              f"tran {step:.4g} {stop:.6g} 0 {step:.4g}",
              f"wrdata {data} {vectors}",
              ".endc",
              ".end"]
    path = setup.folder / f"{title}.sp"
    path.write_text("\n".join(lines) + "\n")
    return path, data


def simulate(setup, path, data):
    end_trials(setup)
    started = time.time()
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=setup.folder,
                            capture_output=True, text=True)
    (setup.folder / (path.stem + ".log")).write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not data.is_file():
        raise SystemExit(f"loop: ngspice failed on {path.name}, see {path.stem}.log")
    errors = [line for line in result.stdout.splitlines() if re.match(r"\s*Error", line)]
    if errors:
        raise SystemExit(f"loop: ngspice reported {errors[0].strip()} on {path.name}")
    return measure.read_wrdata(data, single_scale=True), time.time() - started


# Open loop

def open_loop_deck(setup):
    """The core with the pump held, and a fixture that starts vctrl where each trial asks.

    The fixture holds vctrl and the filter's inner node through switches for
    the operating point alone, as an .ic would, and a trial alters its level
    because an .ic cannot change without reloading the kit.
    """
    lines = core_lines(setup, "open loop trials", 0)
    lines += ["vstart_level start_level 0 dc 0",
              "vstart_gate start_gate 0 pwl(0 1 1p 0)",
              "sstart_vctrl xcore.vctrl start_level start_gate 0 start_switch",
              "sstart_nr xcore.xlf.nr start_level start_gate 0 start_switch",
              ".model start_switch sw vt=0.5 vh=0 ron=1 roff=1e12"]
    if "vco" not in setup.behavioural:
        lines.append(".ic v(xcore.xvco.o1)=0")
    lines += [".control",
              "set num_threads=1",
              "set wr_singlescale",
              "set noaskquit",
              "echo open loop ready",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


class OpenLoop:
    """Open-loop trials of the core in one ngspice process, one transient each.

    A trial's operating point starts from the previous trial's solution, which
    moves the frequency read by about 1e-5 against a deck of its own, a
    fortieth of the voltage search's tolerance.
    """

    def __init__(self, setup):
        self.setup = setup
        self.trials = 0
        path = setup.folder / "open_loop.sp"
        path.write_text(open_loop_deck(setup))
        self.log = (setup.folder / "open_loop.log").open("w")
        self.process = subprocess.Popen(["ngspice", "-p", path.name], cwd=setup.folder,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, text=True, bufsize=1)
        _sessions.add(self)
        self._read_until("open loop ready")

    def _read_until(self, marker):
        lines = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == marker:
                self.log.flush()
                return lines

            # Stop at an interrupted run, since ngspice then waits for input and never echoes
            if "Simulation interrupted" in line:
                errors = [text.strip() for text in lines if re.match(r"\s*Error", text)]
                self._fail(f"ngspice interrupted before '{marker}': "
                           f"{errors[-1] if errors else line.strip()}, see open_loop.log")
            lines.append(line)
        self._fail(f"ngspice stopped before '{marker}', see open_loop.log")

    def _fail(self, message):
        self.close()
        raise SystemExit(f"loop: {message}")

    def run(self, title, code, vctrl, stop, save):
        """Columns of time and the saved vectors of one transient from vctrl at a band code."""
        setup = self.setup
        data = setup.folder / f"{title}.dat"
        data.unlink(missing_ok=True)
        step = time_step(setup)
        commands = [f"alter vband{bit}_source dc = {((code >> bit) & 1) * setup.vdd}"
                    for bit in range(5)]
        self.trials += 1
        commands += [f"alter vstart_level dc = {vctrl:.6f}",
                     f"tran {step:.4g} {stop:.6g} 0 {step:.4g}",
                     f"wrdata {data} {' '.join(save)}",
                     "destroy all",
                     f"echo trial {self.trials} done"]
        self.log.write(f"* trial {self.trials}: {title}\n")
        self.process.stdin.write("\n".join(commands) + "\n")
        self.process.stdin.flush()
        output = self._read_until(f"trial {self.trials} done")

        # Fail on any complaint, since a failed run leaves no vector or an old one
        problems = [line.strip() for line in output if re.match(r"\s*Error", line)
                    or "Timestep too small" in line or "aborted" in line]
        if problems:
            self._fail(f"ngspice reported '{problems[0]}' on trial {title}")
        if not data.is_file():
            self._fail(f"trial {title} wrote no data, see open_loop.log")
        columns = measure.read_wrdata(data, single_scale=True)
        if columns.shape[1] != len(save) + 1 or columns[-1, 0] < stop * (1 - 1e-6):
            self._fail(f"trial {title} stopped at {columns[-1, 0]:g} s "
                       f"with {columns.shape[1] - 1} vectors")
        return columns

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except (BrokenPipeError, OSError):
                pass
            for line in self.process.stdout:
                self.log.write(line)
            self.process.wait()
        self.log.close()
        _sessions.discard(self)


_sessions = weakref.WeakSet()


@atexit.register
def _close_sessions():
    for session in list(_sessions):
        session.close()


def end_trials(setup):
    """Stop the setup's open-loop process, if one runs."""
    session = setup.open_loop
    if session is not None:
        session.close()
        setup.open_loop = None


def clock_frequency(t, clk, vdd):
    """Mean frequency over the rising edges after OPEN_LOOP_FROM, or None with fewer than 10."""
    edges = measure.rising_edges(t, clk, vdd / 2)
    edges = edges[edges > OPEN_LOOP_FROM]
    if len(edges) < 10:
        return None
    return (len(edges) - 1) / (edges[-1] - edges[0])


def open_loop_run(setup, title, code, vctrl, stop, save):
    """One transient of the core with the pump held, in the setup's open-loop process.

    The runs of one setup share an ngspice process until end_trials or the
    next closed-loop run.
    """
    if setup.open_loop is None:
        setup.open_loop = OpenLoop(setup)
    return setup.open_loop.run(title, code, vctrl, stop, save)


def ring_frequency(setup, code, vctrl):
    """Open-loop ring frequency with the pump held, by the same core."""
    started = time.time()
    columns = open_loop_run(setup, f"open_code{code}_v{vctrl:.4f}", code, vctrl,
                            OPEN_LOOP_STOP, ["v(xcore.clk)"])
    frequency = clock_frequency(columns[:, 0], columns[:, 1], setup.vdd)
    if frequency is None:
        end_trials(setup)
        raise SystemExit(f"loop: ring gave too few edges at code {code}, {vctrl:.3f} V")
    log(f"loop: code {code:2d} at {vctrl:.4f} V runs at {frequency / 1e9:.4f} GHz "
        f"({time.time() - started:.0f} s)")
    return frequency


def search_band(setup):
    """The logic's search at vmid: keep a bit while the ring is still too fast."""
    vmid = setup.vdd / 2
    seen = {}

    def frequency(code):
        if code not in seen:
            seen[code] = ring_frequency(setup, code, vmid)
        return seen[code]

    code = 0
    for bit in (16, 8, 4, 2, 1):
        if frequency(code | bit) > setup.target:
            code |= bit

    # Compare with the neighbour, as the logic does
    neighbours = [c for c in (code, code + 1) if 0 <= c <= 31]
    return min(neighbours, key=lambda c: abs(frequency(c) - setup.target)), seen


def search_voltage(setup, code, at_vmid):
    """Secant steps to the control voltage that gives the target frequency, ending the trials."""
    low, high = 0.45, setup.vdd - 0.45
    v0, f0 = setup.vdd / 2, at_vmid
    v1 = v0 + 0.1 if f0 < setup.target else v0 - 0.1
    f1 = ring_frequency(setup, code, v1)
    for _ in range(3):
        if f1 == f0:
            break
        v2 = v1 + (setup.target - f1) * (v1 - v0) / (f1 - f0)
        v2 = min(max(v2, low), high)
        v0, f0 = v1, f1
        v1, f1 = v2, ring_frequency(setup, code, v2)
        if abs(f1 / setup.target - 1) < 5e-4:
            break
    kvco = (f1 - f0) / (v1 - v0) if v1 != v0 else float("nan")
    end_trials(setup)
    return v1, f1, kvco


def held_feedback_edges(setup, code, vctrl):
    """Divided clock edges after 5 ns with the pump held, at least 3.

    The run is a deck of its own, never a trial, because the divider's
    starting state follows the operating point's first guess, and a fresh
    deck starts from the same guess as the closed-loop run.
    """
    path, data = deck(setup, "phase", code, vctrl, PHASE_STOP, save=["v(xcore.fb)"])
    columns, _ = simulate(setup, path, data)
    edges = measure.rising_edges(columns[:, 0], columns[:, 1], setup.vdd / 2)
    edges = edges[edges > PHASE_FROM]
    if len(edges) < 3:
        raise SystemExit("loop: the divider gave fewer than 3 edges in the phase run")
    return edges


def closed_loop_stop(first_ref, release, settle, tail):
    """End of a closed-loop run: whole reference cycles past the release, the settle time and the tail."""
    cycles = int(np.ceil(settle / T_REF)) + tail
    return first_ref + (int(np.ceil((release - first_ref) / T_REF)) + cycles) * T_REF + 1e-9


def main():
    environment.report_cpu_time()
    arguments = parse_arguments()
    setup = setup_from_arguments(arguments)
    started = time.time()
    log(f"loop: corner {setup.corner}, N = {setup.ratio}, folder {setup.folder}")

    # Find the band and the lock voltage open loop
    code, seen = search_band(setup)
    vlock, _, kvco = search_voltage(setup, code, seen[code])
    log(f"loop: band {code}, lock voltage {vlock:.4f} V, Kvco {kvco / 1e6:.0f} MHz/V")

    # Find the divided clock's phase with the pump held
    fb_edges = held_feedback_edges(setup, code, vlock)

    # Close the loop with the reference late by the phase error
    first_ref = fb_edges[0] + PHASE_ERROR
    release = fb_edges[2] - 3e-9
    tail = WINDOW_LOCK if arguments.lock_only else WINDOW_SPUR
    stop = closed_loop_stop(first_ref, release, arguments.settle, tail)
    preset_fall = PRESET_FALL if arguments.search_floor else None
    path, data = deck(setup, "closed", code, vlock, stop, ref=first_ref, release=release,
                      save=["v(ref)", "v(xcore.fb)", "v(out)", "i(vip)", "v(xcore.vctrl)",
                            "v(xcore.xvco.pff)", "v(xcore.xvco.nff)"],
                      preset_fall=preset_fall)
    columns, seconds = simulate(setup, path, data)
    log(f"loop: closed-loop run of {stop * 1e9:.0f} ns took {seconds:.0f} s")
    if columns[-1, 0] < stop * (1 - 1e-6):
        raise SystemExit(f"loop: the closed-loop data end at {columns[-1, 0]:g} s, before {stop:g} s")
    t, ref, fb, out, supply, vctrl, pff, nff = columns.T

    # Edge offsets from the release on
    half = setup.vdd / 2
    ref_edges = measure.rising_edges(t, ref, half)
    fb_edges = measure.rising_edges(t, fb, half)
    ref_edges = ref_edges[ref_edges > release]
    times, offsets = measure.edge_offsets(ref_edges, fb_edges)
    initial = offsets[0]
    locked = measure.lock_decision(offsets, window=WINDOW_LOCK)
    try:
        settled_at = measure.settle_time(times, offsets, t_start=release)
    except ValueError:
        settled_at = None
        locked = 0

    # Insist on the whole tail after settling
    if settled_at is not None and release + settled_at + tail * T_REF > times[-1]:
        log(f"loop: fewer than {tail} reference cycles after settling, lock not held long enough")
        locked = 0

    # Spur and power over the last whole reference cycles
    if not arguments.lock_only:
        window_stop = times[-1]
        window_start = window_stop - WINDOW_SPUR * T_REF
        spur = measure.spur_dbc(t, out, window_start, window_stop, setup.target, F_REF)
        power = measure.average_power(t, supply, setup.vdd, window_start, window_stop)

    np.savetxt(setup.folder / "lock_transient.csv",
               np.column_stack([t[::20], vctrl[::20]]), delimiter=",",
               header="time_s,vctrl_v", comments="")
    np.savetxt(setup.folder / "phase_error.csv", np.column_stack([times, offsets]),
               delimiter=",", header="time_s,offset_s", comments="")

    # Headroom of vctrl once settled, and the floor's drift from the release on
    after = t >= release + (settled_at if settled_at is not None else 0.0)
    low, high = WINDOW_MARGIN, setup.vdd - WINDOW_MARGIN
    headroom = min(np.min(vctrl[after]) - low, high - np.max(vctrl[after]))
    floor_drift = {name: trace[-1] - np.interp(release, t, trace)
                   for name, trace in (("pff", pff), ("nff", nff))}

    print(f"band_code = {code}")
    print(f"vlock_v = {vlock:.4f}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.1f}")
    print(f"initial_error_ps = {initial * 1e12:.0f}")
    print(f"locked = {locked}")
    print(f"phase_error_ps = {measure.static_phase_error(offsets, window=WINDOW_LOCK) * 1e12:.2f}")
    if settled_at is not None:
        print(f"settle_ns = {settled_at * 1e9:.1f}")
    if not arguments.lock_only:
        print(f"spur_dbc = {spur:.1f}")
        print(f"power_mw = {power * 1e3:.3f}")
    print(f"vctrl_headroom_mv = {headroom * 1e3:.1f}")
    print(f"pff_drift_mv = {floor_drift['pff'] * 1e3:.2f}")
    print(f"nff_drift_mv = {floor_drift['nff'] * 1e3:.2f}")
    print(f"run_minutes = {(time.time() - started) / 60:.1f}")
    if abs(initial) < 1e-9:
        raise SystemExit(f"loop: initial phase error {initial * 1e12:.0f} ps is under 1 ns")


if __name__ == "__main__":
    main()
