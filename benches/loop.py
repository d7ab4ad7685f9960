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
# Fastest ring frequency that the step must resolve, as a multiple of the target.
# With 1.05 in the phase and closed-loop runs, the loop at tt settled in 575 ns instead
# of 525 and its error read 5 ps higher at 780 ns, so every run keeps 1.3.
RING_MARGIN = 1.3
WINDOW_LOCK = 20
WINDOW_SPUR = 30
PHASE_ERROR = 1.5e-9
LOCK_LIMIT = 50e-12
# Time allowed to settle after hold is released; the loop settled in
# 525, 385 and 485 ns at tt, ss and ff in the clean-clone sign-off run of commit 26b3e8d
SETTLE_LIMIT = 0.65e-6
OPEN_LOOP_STOP = 28e-9
OPEN_LOOP_FROM = 12e-9
PHASE_STOP = 37e-9
PHASE_FROM = 5e-9
WINDOW_MARGIN = 0.45

# Band search
# The first count is the logic's own, the middle code. Each band adds about 3 %
# to the ring's period (0.873 ns at code 8 and 1.114 ns at code 16 at tt, vdd/2),
# which places the second count until two codes have been measured.
CODES = 32
FIRST_CODE = 16
BAND_STEP = 0.03
GUESSES = 4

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
                        help="closed-loop time allowed to settle after hold is released, in seconds")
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
        parts = [path.read_text() for path in environment.schematics(
            [name for name in CELLS if name not in self.behavioural])]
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
              "fll_up": 0, "fll_down": 0, "five": 1 if setup.ratio == 10 else 0}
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
            "trim0 trim1 fll_up fll_down ref_lost fb_o up_o down_o out vdd 0 pll_core",
            "xload_fb fb_o 0 0 vbench vbench fb_load sky130_fd_sc_hd__inv_1",
            "xload_up up_o 0 0 vbench vbench up_load sky130_fd_sc_hd__inv_1",
            "xload_down down_o 0 0 vbench vbench down_load sky130_fd_sc_hd__inv_1",
            "xspine out 0 sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2"]


def time_step(setup):
    return 1 / (setup.target * RING_MARGIN * STEPS_PER_CYCLE)


def control_lines(step, stop, data, save):
    return [f"tran {step:.4g} {stop:.6g} 0 {step:.4g}",
            f"wrdata {data} {' '.join(save)}"]


def deck(setup, title, code, vctrl, stop, ref=None, release=None, save=(), preset_fall=None):
    """The whole core with its pins driven through kit buffers.

    ref is the first reference edge of a steady pulse train, or a source
    specification such as a PWL that places every edge. With preset_fall,
    preset is high at the operating point and falls then.
    """
    lines = circuit_lines(setup, title, code, vctrl, ref, release, preset_fall)
    step = time_step(setup)
    data = setup.folder / f"{title}.dat"
    lines += [".control",
              "set num_threads=1",
              "set wr_singlescale"]
    lines += control_lines(step, stop, data, save)
    lines += [".endc",
              ".end"]
    path = setup.folder / f"{title}.sp"
    path.write_text("\n".join(lines) + "\n")
    return path, data


def circuit_lines(setup, title, code, vctrl, ref, release, preset_fall):
    """The core's deck up to its control block, started at vctrl."""
    lines = core_lines(setup, title, code, ref, release, preset_fall)
    lines.append(f".ic v(xcore.vctrl)={vctrl:.6f} v(xcore.xlf.nr)={vctrl:.6f}"
                 + ("" if "vco" in setup.behavioural else " v(xcore.xvco.xring.o1)=0"))
    return lines


def deck_stop(text):
    """Stop time of a deck's transient, and whether a breakpoint may end it earlier."""
    found = re.search(r"^\s*tran\s+\S+\s+(\S+)", text, flags=re.M | re.I)
    if found is None:
        raise SystemExit("loop: the deck runs no transient")
    early = re.search(r"^\s*stop\s+when\b", text, flags=re.M | re.I) is not None
    return spice_number(found.group(1)), early


def spice_number(text):
    """A number with an optional SPICE scale suffix (2u, 45n, 1.5meg)."""
    found = re.fullmatch(r"([-+0-9.e]+?)(meg|[tgkmunpf])?[a-z]*", text.lower())
    if found is None:
        raise SystemExit(f"loop: '{text}' is not a number")
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
             "p": 1e-12, "f": 1e-15, None: 1.0}[found.group(2)]
    try:
        return float(found.group(1)) * scale
    except ValueError:
        raise SystemExit(f"loop: '{text}' is not a number") from None


def simulate(setup, path, data):
    """Run a batch deck, and fail on an abort in its log or data that end before its stop time.

    A deck with a "stop when" may end early on purpose, so its interrupt is
    allowed and its caller checks where it ended.
    """
    end_trials(setup)
    stop, early = deck_stop(Path(path).read_text())
    data = Path(data)
    data.unlink(missing_ok=True)
    started = time.time()
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=setup.folder,
                            capture_output=True, text=True)
    text = result.stdout + result.stderr
    (setup.folder / (path.stem + ".log")).write_text(text)
    try:
        measure.check_run_log(text, path.name, interrupt_allowed=early)
        if result.returncode != 0 or not data.is_file():
            raise ValueError(f"ngspice failed on {path.name}")
        columns = measure.read_wrdata(data, single_scale=True)
        if not early:
            measure.check_run_end(columns[:, 0], stop, path.name, tolerance=stop * 1e-6)
    except ValueError as error:
        raise SystemExit(f"loop: {error}, see {path.stem}.log") from None
    return columns, time.time() - started


class Session:
    """One ngspice process in pipe mode, fed commands and read up to a marker.

    The deck's control block must end with an echo of the marker "ready".
    """

    def __init__(self, setup, name, deck_text, interrupt_allowed=False):
        self.setup = setup
        self.name = name
        self.interrupt_allowed = interrupt_allowed
        self.count = 0
        path = setup.folder / f"{name}.sp"
        path.write_text(deck_text)
        self.log = (setup.folder / f"{name}.log").open("w")
        self.process = subprocess.Popen(["ngspice", "-p", path.name], cwd=setup.folder,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, text=True, bufsize=1)
        _sessions.add(self)
        self._read_until("ready")

    def _read_until(self, marker):
        lines = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == marker:
                self.log.flush()
                return lines

            # Stop at a failed deck, since ngspice then waits for input and never echoes
            if "interrupted due to error" in line.lower():
                errors = [text.strip() for text in lines if re.match(r"\s*Error", text)]
                self.fail(f"ngspice interrupted before '{marker}': "
                          f"{errors[-1] if errors else line.strip()}, see {self.name}.log")
            lines.append(line)
        self.fail(f"ngspice stopped before '{marker}', see {self.name}.log")

    def send(self, commands, what):
        """Output of a list of commands, failing on any abort or error in it."""
        self.count += 1
        marker = f"{self.name} step {self.count} done"
        self.log.write(f"* {what}\n")
        self.process.stdin.write("\n".join(list(commands) + [f"echo {marker}"]) + "\n")
        self.process.stdin.flush()
        output = self._read_until(marker)
        try:
            measure.check_run_log("".join(output), what, self.interrupt_allowed)
        except ValueError as error:
            self.fail(str(error))
        return output

    def read(self, data, stop, what, vectors):
        """Columns of a wrdata file that must hold the vectors and reach stop."""
        if not data.is_file():
            self.fail(f"{what} wrote no data, see {self.name}.log")
        try:
            columns = measure.read_wrdata(data, single_scale=True)
            if columns.shape[1] != vectors + 1:
                raise ValueError(f"{what}: {columns.shape[1] - 1} vectors, expected {vectors}")
            measure.check_run_end(columns[:, 0], stop, what, tolerance=stop * 1e-6)
        except ValueError as error:
            self.fail(str(error))
        return columns

    def fail(self, message):
        self.close()
        raise SystemExit(f"loop: {message}")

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
        if not self.log.closed:
            self.log.close()
        _sessions.discard(self)


_sessions = weakref.WeakSet()


@atexit.register
def _close_sessions():
    for session in list(_sessions):
        session.close()


def session_deck(lines):
    return "\n".join(lines + [".control",
                              "set num_threads=1",
                              "set wr_singlescale",
                              "set noaskquit",
                              "echo ready",
                              ".endc",
                              ".end"]) + "\n"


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
        lines.append(".ic v(xcore.xvco.xring.o1)=0")
    return session_deck(lines)


class OpenLoop(Session):
    """Open-loop trials of the core in one ngspice process, one transient each.

    A trial's operating point starts from the previous trial's solution, which
    moves the frequency read by about 1e-5 against a deck of its own, a
    fortieth of the voltage search's tolerance.
    """

    def __init__(self, setup):
        super().__init__(setup, "open_loop", open_loop_deck(setup))

    def run(self, title, code, vctrl, stop, save):
        """Columns of time and the saved vectors of one transient from vctrl at a band code."""
        setup = self.setup
        data = setup.folder / f"{title}.dat"
        data.unlink(missing_ok=True)
        commands = [f"alter vband{bit}_source dc = {((code >> bit) & 1) * setup.vdd}"
                    for bit in range(5)]
        commands += [f"alter vstart_level dc = {vctrl:.6f}"]
        commands += control_lines(time_step(setup), stop, data, save)
        commands += ["destroy all"]
        self.send(commands, f"trial {title}")
        return self.read(data, stop, f"trial {title}", len(save))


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
    """The band that the logic's search keeps at vmid, found by bracketing the target.

    The logic keeps the largest code whose ring is still too fast, then the
    next slower code when it lies nearer the target. On a bank whose
    frequency falls with the code that needs only those two codes, so the
    search closes in on them from a straight line of period against code
    instead of counting one bit at a time.
    """
    vmid = setup.vdd / 2
    seen = {}
    low, high = -1, CODES
    code = FIRST_CODE
    while True:
        seen[code] = ring_frequency(setup, code, vmid)
        check_band_order(setup, seen)
        if seen[code] > setup.target:
            low = code
        else:
            high = code
        if high == low + 1:
            break

        # Halve the span after a few guesses, since bit weights that differ from their
        # nominal ratios can leave the line creeping one code at a time
        if len(seen) < GUESSES:
            code = next_code(seen, setup.target, low, high)
        else:
            code = (low + high) // 2

    # Compare with the slower neighbour, as the logic does
    if low < 0:
        return 0, seen
    if high < CODES and abs(seen[high] - setup.target) < abs(seen[low] - setup.target):
        return high, seen
    return low, seen


def check_band_order(setup, seen):
    """Fail unless every measured code runs slower than the codes below it."""
    codes = sorted(seen)
    for lower, higher in zip(codes, codes[1:]):
        if seen[higher] >= seen[lower]:
            end_trials(setup)
            raise SystemExit(f"loop: code {higher} runs at {seen[higher] / 1e9:.4f} GHz, no slower "
                             f"than code {lower} at {seen[lower] / 1e9:.4f} GHz, so bracketing "
                             "cannot stand in for the logic's search")


def next_code(seen, target, low, high):
    """Code to count next, strictly between low and high.

    It lies where the straight line of period against code, through the two
    measured codes whose periods lie nearest the target's, reaches the
    target period. With one code measured, each code adds BAND_STEP to it.
    """
    nearest = sorted(seen, key=lambda code: abs(1 / seen[code] - 1 / target))[:2]
    base = nearest[0]
    if len(nearest) == 2:
        other = nearest[1]
        slope = (1 / seen[other] - 1 / seen[base]) / (other - base)
    else:
        slope = BAND_STEP / seen[base]
    guess = base + (1 / target - 1 / seen[base]) / slope
    return int(min(max(round(guess), low + 1), high - 1))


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


def lock_offsets(t, ref, fb, vdd, release):
    """Reference edges after the release, and the divided clock's offset from each."""
    half = vdd / 2
    ref_edges = measure.rising_edges(t, ref, half)
    fb_edges = measure.rising_edges(t, fb, half)
    return measure.edge_offsets(ref_edges[ref_edges > release], fb_edges)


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
    ceiling = closed_loop_stop(first_ref, release, arguments.settle, tail)
    preset_fall = PRESET_FALL if arguments.search_floor else None
    save = ["v(ref)", "v(xcore.fb)", "v(out)", "i(vip)", "v(xcore.vctrl)",
            "v(xcore.xvco.pff)", "v(xcore.xvco.nff)"]
    begun = time.time()
    path, data = deck(setup, "closed", code, vlock, ceiling, ref=first_ref, release=release,
                      save=save, preset_fall=preset_fall)
    columns, _ = simulate(setup, path, data)
    log(f"loop: closed-loop run of {ceiling * 1e9:.0f} ns took {time.time() - begun:.0f} s")
    t, ref, fb, out, supply, vctrl, pff, nff = columns.T

    # Edge offsets from the release on
    times, offsets = lock_offsets(t, ref, fb, setup.vdd, release)
    initial = offsets[0]
    locked = measure.lock_decision(offsets, window=WINDOW_LOCK)
    try:
        settled_at = measure.settle_time(times, offsets, t_start=release)
    except ValueError:
        settled_at = None
        locked = 0

    # Insist on the whole tail after settling, to within edge-timing rounding
    if settled_at is not None and release + settled_at + tail * T_REF > times[-1] + T_REF / 4:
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
