#!/usr/bin/env python3
"""Output duty cycle of ring, mux and driver at the lock point."""

import argparse
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import environment  # noqa: E402
from measure import falling_edges, read_wrdata, rising_edges  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
KIT_CELLS = ("sky130_fd_sc_hd__buf_2",)
CELLS = ("bias", "vco", "clock_mux", "output_driver")
LOADS = ("phase_splitter",)
TARGET_HZ = 1.0e9
F_REF = 100e6
EDGE = 60e-12
CODES = 32
WINDOW_LOW = 0.45
WINDOW_MARGIN = 0.45
RESET_RELEASE = 1e-9

# Search trials
TRIAL_FROM = 1e-9
TRIAL_CYCLES = 3
SLOWEST_BAND_HZ = 0.55e9
SLOWEST_LOCK_HZ = 0.75e9
TRIAL_STEP = 1 / (1.3e9 * 50)
FIRST_STEP_V = 0.1
SECANT_STEPS = 3
SECANT_TOLERANCE = 5e-4
LOCK_TOLERANCE = 0.02

# Duty run
RUN_FROM = 5e-9
RUN_CYCLES = 22
RUN_STEP = 10e-12
MIN_CYCLES = 20
SWING = 0.1
DUTY_DRIFT = 0.2
PERIOD_DRIFT = 0.005
PERIOD_SPREAD = 0.05

NODES = {"ring": "clk", "mux": "clk_sel", "out": "out"}
FAILURE = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|error:|simulation\(s\) aborted|"
                     r"Timestep too small|no such command|Unable to open")


def log(text):
    print(f"duty: {text}", file=sys.stderr, flush=True)


# Measurement

def _trace(t, v):
    try:
        t = np.asarray(t, dtype=float)
        v = np.asarray(v, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"waveform is not numeric: {error}") from None
    if t.ndim != 1 or t.shape != v.shape or t.size < 3:
        raise ValueError("waveform needs matching time and voltage series of at least 3 samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("waveform holds a missing or non-finite sample")
    if np.any(np.diff(t) < 0) or t[-1] <= t[0]:
        raise ValueError("waveform has no increasing time axis")
    return t, v


def whole_cycles(t, v, vdd, start):
    """Rising edges r[0..n] and the falling edge inside each cycle, from the first rise after start.

    Crossings are at vdd/2. Every cycle must hold exactly one falling edge and
    last within PERIOD_SPREAD of the median period, and the clock must swing
    to within 10 % of both rails after start.
    """
    t, v = _trace(t, v)
    if not vdd > 0:
        raise ValueError(f"vdd {vdd!r} is not positive")
    after = t >= start
    if np.count_nonzero(after) < 3:
        raise ValueError(f"no waveform after {start:g} s")
    low, high = float(np.min(v[after])), float(np.max(v[after]))
    if low > SWING * vdd or high < (1 - SWING) * vdd:
        raise ValueError(f"clock swings {low:.3f} to {high:.3f} V, not full swing at vdd = {vdd:g} V")

    rises = rising_edges(t, v, vdd / 2)
    falls = falling_edges(t, v, vdd / 2)
    rises = rises[rises >= start]
    if rises.size < 2:
        raise ValueError(f"{rises.size} rising edges after {start:g} s, no whole cycle")
    falls = falls[(falls > rises[0]) & (falls < rises[-1])]
    inside = np.searchsorted(falls, rises[1:]) - np.searchsorted(falls, rises[:-1])
    if falls.size != rises.size - 1 or np.any(inside != 1):
        raise ValueError(f"{falls.size} falling edges in {rises.size - 1} cycles, "
                         "the clock has a runt or a missing edge")
    periods = np.diff(rises)
    if np.any(np.abs(periods / np.median(periods) - 1) > PERIOD_SPREAD):
        raise ValueError(f"periods range from {periods.min():g} to {periods.max():g} s, "
                         "the clock has a runt or a missing edge")
    return rises, falls


def duty_pct(rises, falls):
    """High time over whole cycles, in percent of their span."""
    rises = np.asarray(rises, dtype=float)
    falls = np.asarray(falls, dtype=float)
    if rises.size < 2 or falls.size != rises.size - 1:
        raise ValueError(f"{rises.size} rising and {falls.size} falling edges do not make whole cycles")
    high = falls - rises[:-1]
    span = rises[-1] - rises[0]
    if np.any(high <= 0) or np.any(rises[1:] - falls <= 0):
        raise ValueError("falling edges do not lie inside their cycles")
    return float(100 * np.sum(high) / span)


def clock_figures(t, v, vdd, start, min_cycles=MIN_CYCLES):
    """Duty in percent and frequency over every whole cycle after start.

    The two halves of the cycles must agree within DUTY_DRIFT percentage
    points of duty and PERIOD_DRIFT of period, otherwise the clock has not
    settled and this raises.
    """
    rises, falls = whole_cycles(t, v, vdd, start)
    cycles = rises.size - 1
    if cycles < min_cycles:
        raise ValueError(f"{cycles} whole cycles after {start:g} s, need {min_cycles}")
    half = cycles // 2
    early = duty_pct(rises[:half + 1], falls[:half])
    late = duty_pct(rises[-half - 1:], falls[-half:])
    if abs(late - early) > DUTY_DRIFT:
        raise ValueError(f"duty moves from {early:.2f} to {late:.2f} % over the window, not settled")
    period_early = (rises[half] - rises[0]) / half
    period_late = (rises[-1] - rises[-half - 1]) / half
    if abs(period_late / period_early - 1) > PERIOD_DRIFT:
        raise ValueError(f"period moves from {period_early:g} to {period_late:g} s, not settled")
    return duty_pct(rises, falls), cycles / (rises[-1] - rises[0]), cycles


# Search records

RECORDS = {"trial": re.compile(r"^trial code (\S+) vctrl (\S+) freq (\S+)$"),
           "lock": re.compile(r"^lock code (\S+) vctrl (\S+) freq (\S+)$")}


def _code(text):
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"band code {text!r} is not a number") from None
    if value != int(value) or not 0 <= value < CODES:
        raise ValueError(f"band code {text!r} is not one of 0 to {CODES - 1}")
    return int(value)


def _positive(name, text):
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"{name} {text!r} is not a number") from None
    if not np.isfinite(value) or value <= 0:
        raise ValueError(f"{name} {text!r} is not a positive number")
    return value


def read_search(text):
    """Trials (code, vctrl, frequency) and the lock point from the ngspice output."""
    found = {kind: [] for kind in RECORDS}
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("trial failed"):
            raise ValueError(f"ngspice: {line}")
        kind = line.split(" ", 1)[0]
        if kind not in RECORDS:
            continue
        match = RECORDS[kind].match(line)
        if not match:
            raise ValueError(f"search record not understood: {line!r}")
        found[kind].append((_code(match.group(1)), _positive("vctrl", match.group(2)),
                            _positive("frequency", match.group(3))))
    trials, locks = found["trial"], found["lock"]
    if not trials:
        raise ValueError("no search trials in the ngspice output")
    if len(locks) != 1:
        raise ValueError(f"{len(locks)} lock records in the ngspice output, expected 1")
    return trials, locks[0]


def band_from_trials(trials, vmid, target=TARGET_HZ):
    """The logic's band choice, replayed from the trials at vmid.

    A trial bit is kept while the ring is still too fast, from bit 4 down, and
    the result is then compared with its slower neighbour, which wins only
    when strictly nearer the target.
    """
    seen = {}
    for code, vctrl, frequency in trials:
        if abs(vctrl - vmid) < 1e-4:
            seen[code] = frequency

    def frequency(code):
        if code not in seen:
            raise ValueError(f"no trial of code {code} at vmid")
        return seen[code]

    code = 0
    for bit in (16, 8, 4, 2, 1):
        if frequency(code | bit) > target:
            code |= bit
    if code == CODES - 1:
        return code
    if abs(frequency(code + 1) - target) < abs(frequency(code) - target):
        return code + 1
    return code


# Deck

def pin_driver(name, source):
    """A bench source behind a kit buffer, as the logic would drive the pin."""
    return (f"v{name}_source {name}_source 0 {source}\n"
            f"xbuf_{name} {name}_source 0 0 vbench vbench {name} sky130_fd_sc_hd__buf_2")


def point_block(code, vctrl, vdd):
    """Control lines that set the band pins to code and the control voltage to vctrl.

    code and vctrl are control-language expressions.
    """
    lines = [f"let code_now = {code}",
             f"let vctrl_now = {vctrl}",
             "let rest = code_now"]
    for bit in reversed(range(5)):
        lines += [f"let level = floor(rest / {2 ** bit})",
                  f"let rest = rest - level * {2 ** bit}",
                  f"let drive = level * {vdd:g}",
                  f"alter vband{bit}_source dc = $&drive"]
    return lines + ["alter vvctrl dc = $&vctrl_now",
                    "set code_s = \"$&code_now\"",
                    "set vctrl_s = \"$&vctrl_now\""]


def trial_block(code, vctrl, vdd, slowest):
    """Control lines that run the ring at code and vctrl and set $freq.

    The run is long enough for a ring at the slowest frequency. Vectors live
    in the plot of the run that made them, so results are carried in shell
    variables and every plot is destroyed at the end.
    """
    half = vdd / 2
    stop = TRIAL_FROM + (TRIAL_CYCLES + 1) / slowest
    return point_block(code, vctrl, vdd) + [
        f"tran {TRIAL_STEP:.4g} {stop:.4g} 0 {TRIAL_STEP:.4g}",
        "let span = 0",
        f"meas tran span trig v(clk) val={half:g} td={TRIAL_FROM:g} rise=1 "
        f"targ v(clk) val={half:g} td={TRIAL_FROM:g} rise={TRIAL_CYCLES + 1}",
        "if span <= 0",
        "echo trial failed at code $code_s vctrl $vctrl_s",
        "quit",
        "end",
        f"let freq_now = {TRIAL_CYCLES} / span",
        "set freq = \"$&freq_now\"",
        "echo trial code $code_s vctrl $vctrl_s freq $freq",
        "destroy all"]


def search_block(vdd):
    """Control lines of the band search at vmid and the voltage search in that band."""
    low, high = WINDOW_LOW, vdd - WINDOW_MARGIN
    lines = [f"set vmid = {vdd / 2:g}",
             "set code = 0",
             "set f_final = 0",
             "set f_slower = 0",
             "",
             "* keep a bit while the ring is still too fast"]
    lines += ["foreach bit 16 8 4 2 1"]
    lines += trial_block("$code + $bit", "$vmid", vdd, SLOWEST_BAND_HZ)
    lines += [f"if $freq > {TARGET_HZ:g}",
              "let kept = $code + $bit",
              "set code = \"$&kept\"",
              "set f_final = $freq",
              "else",
              "set f_slower = $freq",
              "end",
              "destroy all",
              "end",
              "",
              "* compare with the slower neighbour",
              "* The last trial dropped was the code one slower than the result, so only",
              "* code 0 needs a run of its own."]
    lines += ["if $code = 0"]
    lines += trial_block("0", "$vmid", vdd, SLOWEST_BAND_HZ)
    lines += ["set f_final = $freq",
              "end",
              f"if $code < {CODES - 1}",
              f"if abs($f_slower - {TARGET_HZ:g}) < abs($f_final - {TARGET_HZ:g})",
              "let slower = $code + 1",
              "set code = \"$&slower\"",
              "set f_final = $f_slower",
              "end",
              "end",
              "destroy all",
              "",
              "* secant steps to the lock voltage in that band",
              "set v0 = $vmid",
              "set f0 = $f_final",
              f"if $f0 < {TARGET_HZ:g}",
              f"let v1 = $vmid + {FIRST_STEP_V:g}",
              "else",
              f"let v1 = $vmid - {FIRST_STEP_V:g}",
              "end",
              "set v1 = \"$&v1\"",
              "destroy all"]
    lines += trial_block("$code", "$v1", vdd, SLOWEST_LOCK_HZ)
    lines += ["set f1 = $freq",
              "set steps = 0",
              f"while $steps < {SECANT_STEPS}",
              "if $f1 = $f0",
              "break",
              "end",
              f"let v2 = $v1 + ({TARGET_HZ:g} - $f1) * ($v1 - $v0) / ($f1 - $f0)",
              f"if v2 < {low:g}",
              f"let v2 = {low:g}",
              "end",
              f"if v2 > {high:g}",
              f"let v2 = {high:g}",
              "end",
              "set v2 = \"$&v2\"",
              "destroy all",
              "set v0 = $v1",
              "set f0 = $f1"]
    lines += trial_block("$code", "$v2", vdd, SLOWEST_LOCK_HZ)
    lines += ["set v1 = $v2",
              "set f1 = $freq",
              "let steps = $steps + 1",
              "set steps = \"$&steps\"",
              f"let error = abs($f1 / {TARGET_HZ:g} - 1)",
              f"if error < {SECANT_TOLERANCE:g}",
              "destroy all",
              "break",
              "end",
              "destroy all",
              "end",
              "echo lock code $code vctrl $v1 freq $f1"]
    return lines


def deck(header, netlist, extra, kit, vdd, data):
    half_period = 0.5 / F_REF - EDGE
    stop = RUN_FROM + (RUN_CYCLES + 1.5) / TARGET_HZ
    lines = ["* Duty bench",
             f".include {header}",
             f".include {netlist}",
             *[f".include {path}" for path in extra],
             kit,
             "* Sparse, not KLU: with KLU one slow, cold mismatch sample met an operating",
             "* point whose iterations overflowed a kit resistor's expression",
             ".options method=trap",
             "",
             "* supplies, the bench supply feeds drivers and loads",
             f"vip vdd 0 {vdd:g}",
             f"vbench vbench 0 {vdd:g}",
             "",
             "* bias and its pump-side load",
             "xbias enable ibias_pump ibias_vco vmid vdd 0 bias",
             "xpumpload ibias_pump ibias_pump 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 "
             "ad=0.58 as=0.58 pd=4.58 ps=4.58",
             "",
             "* pins through kit buffers",
             pin_driver("enable", f"dc {vdd:g}"),
             pin_driver("preset", "dc 0"),
             pin_driver("select", "dc 0"),
             pin_driver("ref_lost", "dc 0"),
             pin_driver("reset_b", f"pwl(0 0 {RESET_RELEASE:g} 0 {RESET_RELEASE + EDGE:g} {vdd:g})"),
             pin_driver("clk_ref", f"pulse(0 {vdd:g} 1n {EDGE:g} {EDGE:g} {half_period:g} {1 / F_REF:g})"),
             *[pin_driver(f"band{bit}", "dc 0") for bit in range(5)],
             f"vvctrl vctrl 0 dc {vdd / 2:g}",
             "",
             "* ring, its splitter load, mux and driver as in the core",
             "xvco vctrl band0 band1 band2 band3 band4 ibias_vco enable preset clk vdd 0 vco",
             "xsplit clk clk_p clk_n vdd 0 phase_splitter",
             "xmux clk clk_ref select ref_lost enable reset_b clk_sel vdd 0 clock_mux",
             "xdrv clk_sel out vdd 0 output_driver",
             "xspine out 0 sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2",
             "cwclk clk 0 4f",
             "cwclk_p clk_p 0 2f",
             "cwclk_n clk_n 0 2f",
             "cwclk_ref clk_ref 0 4f",
             "cwclk_sel clk_sel 0 2f",
             "cwout out 0 5f",
             "",
             "* start the ring from one stage held low",
             ".ic v(xvco.o1)=0",
             "",
             ".control",
             "set num_threads=1",
             "set wr_singlescale",
             *search_block(vdd),
             "",
             "* run at the lock point and write the clocks",
             *point_block("$code", "$v1", vdd),
             f"tran {RUN_STEP:g} {stop:g} 0 {RUN_STEP:g}",
             f"wrdata {data} {' '.join(f'v({node})' for node in NODES.values())}",
             "echo run done",
             "quit",
             ".endc",
             ".end"]
    return "\n".join(lines) + "\n"


def simulate(folder, text, data):
    path = folder / "duty.spice"
    path.write_text(text)
    data.unlink(missing_ok=True)
    output = []
    with (folder / "duty.log").open("w") as record:
        process = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, text=True,
                                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        for line in process.stdout:
            record.write(line)
            output.append(line)
            if line.startswith(("trial", "lock")):
                log(line.strip())
        status = process.wait()
    text = "".join(output)
    errors = [line for line in output if FAILURE.search(line)]
    if status != 0 or errors:
        raise RuntimeError(f"ngspice failed ({errors[0].strip() if errors else f'exit {status}'}), "
                           f"see {folder / 'duty.log'}")
    if "run done" not in text or not data.is_file():
        trials = [line.strip() for line in output if "failed" in line]
        raise RuntimeError(f"ngspice stopped before the duty run{': ' + trials[0] if trials else ''}, "
                           f"see {folder / 'duty.log'}")
    return text


# Run

def setup(corner):
    """Header, netlist, run folder and supply, from the sign-off command or by hand."""
    if "SIGNOFF_HEADER" in os.environ:
        header, netlist, folder, corner, vdd = environment.signoff_environment("duty")
    else:
        header = ROOT / "build" / "headers" / f"{corner}.spice"
        netlist = ROOT / "build" / "headers" / "cells.spice"
        folder = ROOT / "build" / "duty" / f"hand-{corner}"
        folder.mkdir(parents=True, exist_ok=True)
        vdd = {"tt": 1.8, "ss": 1.71, "ff": 1.89}[corner]
    return header, netlist, folder, corner, vdd


def load_includes(netlist):
    """Schematics of the loads that the netlist lacks. Every cell under test must be in it."""
    text = Path(netlist).read_text()

    def defined(cell):
        return re.search(rf"(?im)^\.subckt\s+{cell}\s", text) is not None

    missing = [cell for cell in CELLS if not defined(cell)]
    if missing:
        raise ValueError(f"the netlist defines no {', '.join(missing)}")
    return [ROOT / "circuits" / f"{cell}.spice" for cell in LOADS if not defined(cell)]


def main():
    environment.report_cpu_time()
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    arguments = parser.parse_args()
    header, netlist, folder, corner, vdd = setup(arguments.corner)
    started = time.time()
    log(f"corner {corner}, vdd {vdd:g} V, folder {folder}")

    # Search, then run at the lock point
    extra = load_includes(netlist)
    for path in extra:
        log(f"{path.stem} taken from {path.relative_to(ROOT)}, the netlist has none")
    kit = environment.kit_cells(KIT_CELLS, header, netlist, folder)
    data = folder / "duty.txt"
    output = simulate(folder, deck(header, netlist, extra, kit, vdd, data), data)

    # Check the search against the logic's rule
    trials, (code, vlock, f_lock) = read_search(output)
    expected = band_from_trials(trials, vdd / 2)
    if code != expected:
        raise ValueError(f"search chose band {code}, the trials give {expected}")
    if abs(f_lock / TARGET_HZ - 1) > LOCK_TOLERANCE:
        raise ValueError(f"band {code} reaches only {f_lock / 1e9:.4f} GHz at {vlock:.4f} V")

    # Measure the duty at the ring, the mux and the driver
    columns = read_wrdata(data, single_scale=True)
    if columns.shape[1] != 1 + len(NODES):
        raise ValueError(f"{data.name} has {columns.shape[1]} columns, expected {1 + len(NODES)}")
    t = columns[:, 0]
    figures = {}
    for index, name in enumerate(NODES, start=1):
        duty, frequency, cycles = clock_figures(t, columns[:, index], vdd, RUN_FROM)
        figures[name] = (duty, frequency)
        log(f"{name:4s} {duty:6.2f} % at {frequency / 1e9:.4f} GHz over {cycles} cycles")

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"duty_pct = {figures['out'][0]:.3f}")
    print(f"ring_duty_pct = {figures['ring'][0]:.3f}")
    print(f"mux_duty_pct = {figures['mux'][0]:.3f}")
    print(f"band_code = {code}")
    print(f"vlock_v = {vlock:.4f}")
    print(f"freq_ghz = {figures['ring'][1] / 1e9:.4f}")
    print(f"trials = {len(trials)}")
    print(f"cpu_s = {cpu.ru_utime + cpu.ru_stime:.1f}")
    log(f"done in {time.time() - started:.0f} s")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError) as error:
        print(f"duty bench failed: {error}", file=sys.stderr)
        sys.exit(1)
