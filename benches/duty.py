#!/usr/bin/env python3
"""Output duty cycle of ring, mux and driver at the lock point."""

import argparse
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import environment  # noqa: E402
import measure  # noqa: E402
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

# A band trial's step gives 50 points a cycle to the fastest ring it can meet: 1.3 GHz
# until a code faster than the target is known, then 5 % over the highest such code,
# since every code left to try lies above it and is slower. Runs are paused at their
# events, so their stop time is only a bound.
STEPS_A_CYCLE = 50
FASTEST_HZ = 1.3e9
KEPT_MARGIN = 1.05
RUN_LIMIT = 200e-9

# Band search
# The first step from code 16 takes 3 % of its period a code, the typical step at tt
# (0.873 ns at code 8, 1.114 ns at code 16). A slot not yet filled holds 1 Hz, so
# any trial is nearer the target.
FIRST_CODE = 16
PERIOD_STEP = 0.03
EMPTY_HZ = 1.0

# The voltage trials, whose last one goes on as the duty run, take 100 steps a cycle
# of the target (10 ps at 1 GHz). At 18 ps the output's duty moved by up to 0.03
# points from the same sample at 10 ps, as much as the cold row's margin.
RUN_STEPS_A_CYCLE = 100
LOCK_MARGIN = 1.1

# Search trials
SKIP_CYCLES = 3
TRIAL_CYCLES = 1
SLOWEST_HZ = 0.3e9
FIRST_STEP_V = 0.1
TYPICAL_GAIN = 0.25
SECANT_STEPS = 3
SECANT_TOLERANCE = 1e-3
LOCK_TOLERANCE = 0.02

# Duty run
MIN_CYCLES = 8
RUN_MARGIN = 1.2
SWING = 0.1
DUTY_DRIFT = 0.2
PERIOD_DRIFT = 0.005
PERIOD_SPREAD = 0.05

NODES = {"ring": "clk", "mux": "clk_sel", "out": "out"}
SCRIPT_ERROR = re.compile(r"error:|no such command|no such function|Unable to open", re.IGNORECASE)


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


def run_cycles(target):
    """Cycles of the duty window: one reference period, over which the reference's coupling repeats."""
    return max(MIN_CYCLES, round(target / F_REF))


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

RECORDS = {"trial": re.compile(r"^trial code (\S+) vctrl (\S+) freq (\S+) step (\S+)$"),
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
    """Trials (code, vctrl, frequency, step) and the lock point (code, vctrl, frequency) from the ngspice output."""
    found = {kind: [] for kind in RECORDS}
    for line in text.splitlines():
        line = line.strip()
        if line.startswith(("trial failed", "search failed")):
            raise ValueError(f"ngspice: {line}")
        kind = line.split(" ", 1)[0]
        if kind not in RECORDS:
            continue
        match = RECORDS[kind].match(line)
        if not match:
            raise ValueError(f"search record not understood: {line!r}")
        record = (_code(match.group(1)), _positive("vctrl", match.group(2)),
                  _positive("frequency", match.group(3)))
        if kind == "trial":
            record += (_positive("step", match.group(4)),)
        found[kind].append(record)
    trials, locks = found["trial"], found["lock"]
    if not trials:
        raise ValueError("no search trials in the ngspice output")
    if len(locks) != 1:
        raise ValueError(f"{len(locks)} lock records in the ngspice output, expected 1")
    return trials, locks[0]


def band_search(frequency, target=TARGET_HZ):
    """Band and codes tried by the deck's search, given frequency(code) at vmid.

    Line for line this follows search_block, which cannot run here.
    """
    goal = 1 / target
    low, f_low = -1, 0.0
    high, f_high = CODES, 0.0
    near, f_near = -1, EMPTY_HZ
    second, f_second = -1, EMPTY_HZ
    code = FIRST_CODE
    tried = []
    while high > low + 1:
        freq = frequency(code)
        tried.append(code)

        # Move the bound on the trial's side
        if freq > target:
            if low >= 0 and freq >= f_low:
                raise ValueError(out_of_order(code, freq, low, f_low))
            low, f_low = code, freq
        else:
            if high < CODES and freq <= f_high:
                raise ValueError(out_of_order(high, f_high, code, freq))
            high, f_high = code, freq

        # Keep the two codes nearest the target in period
        gap = abs(1 / freq - goal)
        if gap < abs(1 / f_near - goal):
            second, f_second = near, f_near
            near, f_near = code, freq
        elif gap < abs(1 / f_second - goal):
            second, f_second = code, freq

        # Estimate the next code from the period's line
        if second < 0:
            estimate = near + (goal * f_near - 1) / PERIOD_STEP
        else:
            estimate = near + (goal - 1 / f_near) * (second - near) / (1 / f_second - 1 / f_near)
        code = min(max(math.floor(estimate + 0.5), low + 1), high - 1)

    # Keep the faster code unless the slower one is strictly nearer
    if low < 0:
        return high, tried
    if high < CODES and abs(f_high - target) < abs(f_low - target):
        return high, tried
    return low, tried


def out_of_order(code, freq, faster_code, faster_freq):
    return (f"code {code} runs at {freq / 1e9:.4f} GHz, not slower than code {faster_code} at "
            f"{faster_freq / 1e9:.4f} GHz, and the band search needs a bank that slows as the code rises")


def band_from_trials(trials, vmid, target=TARGET_HZ):
    """The logic's band, from each code's first trial at vmid.

    The logic keeps the largest code c whose ring is faster than the target
    (0 when none is), then c + 1 when that one is strictly nearer. On a bank
    that slows as the code rises, trials of c and c + 1 with
    f(c) > target >= f(c + 1) settle that choice, so both must be there and
    every pair of codes tried must be in order.
    """
    # Take each code's first trial at vmid. A voltage trial in the chosen band
    # can land within 0.1 mV of vmid, and it ran at another step.
    seen = {}
    for code, vctrl, frequency, *_ in trials:
        if abs(vctrl - vmid) < 1e-4:
            seen.setdefault(code, frequency)

    codes = sorted(seen)
    for faster, slower in zip(codes, codes[1:]):
        if seen[slower] >= seen[faster]:
            raise ValueError(out_of_order(slower, seen[slower], faster, seen[faster]))

    def frequency(code):
        if code not in seen:
            raise ValueError(f"no trial of code {code} at vmid")
        return seen[code]

    fast = [code for code in codes if seen[code] > target]
    if not fast:
        if 0 not in seen:
            raise ValueError("no trial of code 0 at vmid")
        return 0
    code = max(fast)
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


def advance(stop):
    """Control lines that run the paused transient on to the time stop."""
    return ["delete all",
            f"stop when time > {stop}",
            "resume"]


def trial_block(code, vctrl, vdd, target, bound, step):
    """Control lines of one trial: a run from the operating point at code and vctrl that sets $freq.

    bound is the fastest ring the trial can meet, and step its time step. The
    first SKIP_CYCLES cycles are the ring's start-up, and the trial reads the
    next TRIAL_CYCLES. The run is paused and resumed in short steps until
    those edges are there, so the meas below always finds them. Results are
    carried in shell variables, since a vector lives in the plot of its run.
    """
    half = vdd / 2
    need = SKIP_CYCLES + TRIAL_CYCLES + 1
    return ["destroy all"] + point_block(code, vctrl, vdd) + [
        f"let step_now = {step}",
        "set step = \"$&step_now\"",
        f"let stop_at = {need - 1} / ({bound})",
        "set stop_at = \"$&stop_at\"",
        "set seen = 0",
        "delete all",
        "stop when time > $stop_at",
        f"tran $step {RUN_LIMIT:g} 0 $step",
        "* run on until the trial's rises are there",
        f"while $seen < {need - 0.5}",
        f"let above = v(clk) gt {half:g}",
        "let last = length(time) - 1",
        "let early = last - 1",
        "let rising = above[1,$&last] gt above[0,$&early]",
        "let seen = mean(rising) * length(rising)",
        "set seen = \"$&seen\"",
        f"if $seen < {need - 0.5}",
        f"if $stop_at > {need / SLOWEST_HZ:.6g}",
        f"echo trial failed at code $code_s vctrl $vctrl_s, fewer than {need} rises",
        "quit",
        "end",
        f"let stop_at = $stop_at + {0.2 / target:.6g}",
        "set stop_at = \"$&stop_at\"",
        *advance("$stop_at"),
        "end",
        "end",
        f"meas tran settled when v(clk)={half:g} rise={SKIP_CYCLES + 1}",
        f"meas tran span trig v(clk) val={half:g} rise={SKIP_CYCLES + 1} "
        f"targ v(clk) val={half:g} rise={need}",
        "set settled = \"$&settled\"",
        f"let freq_now = {TRIAL_CYCLES} / span",
        "set freq = \"$&freq_now\"",
        "echo trial code $code_s vctrl $vctrl_s freq $freq step $step"]


def search_block(vdd, target):
    """Control lines of the band search at vmid and the voltage search in that band."""
    lowest, highest = WINDOW_LOW, vdd - WINDOW_MARGIN
    run_step = f"{1 / (RUN_STEPS_A_CYCLE * target):.6g}"
    goal = f"(1 / {target:g})"
    lines = [f"set vmid = {vdd / 2:g}",
             "set low = -1",
             "set f_low = 0",
             f"set high = {CODES}",
             "set f_high = 0",
             "set near = -1",
             f"set f_near = {EMPTY_HZ:g}",
             "set second = -1",
             f"set f_second = {EMPTY_HZ:g}",
             f"set code = {FIRST_CODE}",
             f"set f_bound = {FASTEST_HZ:g}",
             "",
             "* close in on the band from both sides, as band_search does",
             "while $high > $low + 1"]
    lines += trial_block("$code", "$vmid", vdd, target, "$f_bound",
                         f"1 / ({STEPS_A_CYCLE} * $f_bound)")
    lines += ["* move the bound on the trial's side",
              f"if $freq > {target:g}",
              "if $low >= 0",
              "if $freq >= $f_low",
              "echo search failed: code $code at $freq Hz is not slower than code $low at $f_low Hz",
              "quit",
              "end",
              "end",
              "set low = $code",
              "set f_low = $freq",
              f"let f_bound = {KEPT_MARGIN:g} * $freq",
              "set f_bound = \"$&f_bound\"",
              "else",
              f"if $high < {CODES}",
              "if $freq <= $f_high",
              "echo search failed: code $high at $f_high Hz is not slower than code $code at $freq Hz",
              "quit",
              "end",
              "end",
              "set high = $code",
              "set f_high = $freq",
              "end",
              "",
              "* keep the two codes nearest the target in period",
              f"let gap = abs(1 / $freq - {goal})",
              f"if gap < abs(1 / $f_near - {goal})",
              "set second = $near",
              "set f_second = $f_near",
              "set near = $code",
              "set f_near = $freq",
              "else",
              f"if gap < abs(1 / $f_second - {goal})",
              "set second = $code",
              "set f_second = $freq",
              "end",
              "end",
              "",
              "* estimate the next code from the period's line",
              "if $second < 0",
              f"let estimate = $near + ({goal} * $f_near - 1) / {PERIOD_STEP:g}",
              "else",
              f"let estimate = $near + ({goal} - 1 / $f_near) * ($second - $near) "
              "/ (1 / $f_second - 1 / $f_near)",
              "end",
              "let next = floor(estimate + 0.5)",
              "if next < $low + 1",
              "let next = $low + 1",
              "end",
              "if next > $high - 1",
              "let next = $high - 1",
              "end",
              "set code = \"$&next\"",
              "end",
              "",
              "* keep the faster code unless the slower one is strictly nearer",
              "if $low < 0",
              "set code = $high",
              "set f_final = $f_high",
              "else",
              "set code = $low",
              "set f_final = $f_low",
              f"if $high < {CODES}",
              f"if abs($f_high - {target:g}) < abs($f_low - {target:g})",
              "set code = $high",
              "set f_final = $f_high",
              "end",
              "end",
              "end",
              "",
              f"* first step by the ring's typical gain, at most {FIRST_STEP_V:g} V",
              "set v0 = $vmid",
              "set f0 = $f_final",
              f"let v1 = $vmid + ({target:g} - $f0) / ({TYPICAL_GAIN:g} * $f0)",
              f"if v1 > $vmid + {FIRST_STEP_V:g}",
              f"let v1 = $vmid + {FIRST_STEP_V:g}",
              "end",
              f"if v1 < $vmid - {FIRST_STEP_V:g}",
              f"let v1 = $vmid - {FIRST_STEP_V:g}",
              "end",
              "set v1 = \"$&v1\""]
    lines += trial_block("$code", "$v1", vdd, target, f"{LOCK_MARGIN * target:g}", run_step)
    lines += ["set f1 = $freq",
              "set steps = 0",
              f"let error = abs($f1 / {target:g} - 1)",
              f"if error < {SECANT_TOLERANCE:g}",
              f"set steps = {SECANT_STEPS}",
              "end",
              "",
              "* secant steps to the lock voltage in that band",
              f"while $steps < {SECANT_STEPS}",
              "if $f1 = $f0",
              "break",
              "end",
              f"let v2 = $v1 + ({target:g} - $f1) * ($v1 - $v0) / ($f1 - $f0)",
              f"if v2 < {lowest:g}",
              f"let v2 = {lowest:g}",
              "end",
              f"if v2 > {highest:g}",
              f"let v2 = {highest:g}",
              "end",
              "set v2 = \"$&v2\"",
              "set v0 = $v1",
              "set f0 = $f1"]
    lines += trial_block("$code", "$v2", vdd, target, f"{LOCK_MARGIN * target:g}", run_step)
    lines += ["set v1 = $v2",
              "set f1 = $freq",
              "let steps = $steps + 1",
              "set steps = \"$&steps\"",
              f"let error = abs($f1 / {target:g} - 1)",
              f"if error < {SECANT_TOLERANCE:g}",
              "break",
              "end",
              "end",
              "echo lock code $code vctrl $v1 freq $f1"]
    return lines


def deck(header, netlist, extra, kit, vdd, target, data):
    half_period = 0.5 / F_REF - EDGE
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
             ".ic v(xvco.xring.o1)=0",
             "",
             ".control",
             "set num_threads=1",
             "set wr_singlescale",
             "",
             *search_block(vdd, target),
             "",
             "* go on with the last trial, which ran at the lock point, and write the clocks",
             "let run_from = $settled - 1p",
             f"let run_to = run_from + {(run_cycles(target) + RUN_MARGIN) / target:.6g}",
             "set run_from = \"$&run_from\"",
             "set run_to = \"$&run_to\"",
             *advance("$run_to"),
             "echo duty run from $run_from to $run_to",
             f"wrdata {data} {' '.join(f'v({node})' for node in NODES.values())}",
             "echo run done",
             "quit",
             ".endc",
             ".end"]
    return "\n".join(lines) + "\n"


def simulate(folder, text):
    path = folder / "duty.spice"
    path.write_text(text)
    output = []
    with (folder / "duty.log").open("w") as record:
        process = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, text=True,
                                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        for line in process.stdout:
            record.write(line)
            output.append(line)
            if line.startswith(("trial", "search", "lock", "duty run")):
                log(line.strip())
        status = process.wait()
    if status != 0:
        raise RuntimeError(f"ngspice exited with {status}, see {folder / 'duty.log'}")
    return "".join(output)


RUN_WINDOW = re.compile(r"^duty run from (\S+) to (\S+)$", re.MULTILINE)


def read_run(text, data):
    """Search records, duty window and clock columns of a run, from its ngspice output and wrdata file.

    The run is paused at every trial, so ngspice's interrupt notices are
    expected. Its end is checked instead, by the window's own stop time.
    """
    measure.check_run_log(text, "duty run", interrupt_allowed=True)
    errors = [line.strip() for line in text.splitlines() if SCRIPT_ERROR.search(line)]
    if errors:
        raise ValueError(f"duty run: ngspice script error: '{errors[0]}'")
    trials, lock = read_search(text)
    window = RUN_WINDOW.findall(text)
    if len(window) != 1 or "run done" not in text:
        raise ValueError("duty run: ngspice stopped before the end of the duty run")
    start, stop = (_positive("duty run time", value) for value in window[0])
    if stop <= start:
        raise ValueError(f"duty run: window from {start:g} to {stop:g} s is empty")
    columns = read_wrdata(data, single_scale=True)
    if columns.shape[1] != 1 + len(NODES):
        raise ValueError(f"{Path(data).name} has {columns.shape[1]} columns, expected {1 + len(NODES)}")
    measure.check_run_end(columns[:, 0], stop, "duty run")
    return trials, lock, start, columns


def check_steps(trials, run_frequency):
    """Every trial, and the duty run that goes on from the last one, must take STEPS_A_CYCLE steps a cycle."""
    runs = [(code, vctrl, frequency, step) for code, vctrl, frequency, step in trials]
    code, vctrl, _, step = trials[-1]
    runs.append((code, vctrl, run_frequency, step))
    for code, vctrl, frequency, step in runs:
        steps = 1 / (frequency * step)
        if steps < STEPS_A_CYCLE * (1 - 1e-4):
            raise ValueError(f"the run at code {code} and {vctrl:.4f} V took {steps:.1f} steps a "
                             f"{frequency / 1e9:.4f} GHz cycle, fewer than {STEPS_A_CYCLE}")


def check_frequency(frequency, target):
    """The duty run's own ring frequency must lie within LOCK_TOLERANCE of the target."""
    if not abs(frequency / target - 1) <= LOCK_TOLERANCE:
        raise ValueError(f"the duty run's ring runs at {frequency / 1e9:.4f} GHz, more than "
                         f"{100 * LOCK_TOLERANCE:g} % from its {target / 1e9:g} GHz target")


# Run

def setup(corner):
    """Header, netlist, run folder and supply, from the sign-off command or by hand."""
    if "SIGNOFF_HEADER" in os.environ:
        header, netlist, folder, corner, vdd = environment.signoff_environment("duty")
    else:
        header = ROOT / "build" / "headers" / f"{corner}.spice"
        folder = ROOT / "build" / "duty" / f"hand-{corner}"
        folder.mkdir(parents=True, exist_ok=True)
        netlist = environment.with_levels(ROOT / "build" / "headers" / "cells.spice", folder)
        vdd = {"tt": 1.8, "ss": 1.71, "ff": 1.89}[corner]
    return header, netlist, folder, corner, vdd


def load_includes(netlist):
    """Schematics of the loads that the netlist lacks. Every cell under test must be in it."""
    text = environment.netlist_text(netlist)
    missing = [cell for cell in CELLS if not environment.defines(text, cell)]
    if missing:
        raise ValueError(f"the netlist defines no {', '.join(missing)}")
    return environment.schematics([cell for cell in LOADS if not environment.defines(text, cell)])


def main():
    environment.report_cpu_time()
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--target-ghz", type=float, default=TARGET_HZ / 1e9,
                        help="ring frequency to lock to (1.0 for N = 10, 0.8 for N = 8)")
    arguments = parser.parse_args()
    target = arguments.target_ghz * 1e9
    if not 0.5e9 <= target <= 1.2e9:
        raise ValueError(f"target {arguments.target_ghz:g} GHz lies outside the ring's range")
    header, netlist, folder, corner, vdd = setup(arguments.corner)
    started = time.time()
    log(f"corner {corner}, vdd {vdd:g} V, target {target / 1e9:g} GHz, folder {folder}")

    # Search, then run at the lock point
    extra = load_includes(netlist)
    for path in extra:
        log(f"{path.stem} taken from {path.relative_to(ROOT)}, the netlist has none")
    kit = environment.kit_cells(KIT_CELLS, header, netlist, folder)
    data = folder / "duty.txt"
    data.unlink(missing_ok=True)
    output = simulate(folder, deck(header, netlist, extra, kit, vdd, target, data))
    trials, (code, vlock, f_lock), start, columns = read_run(output, data)

    # Check the search against the logic's rule
    expected = band_from_trials(trials, vdd / 2, target)
    if code != expected:
        raise ValueError(f"search chose band {code}, the trials give {expected}")
    if abs(f_lock / target - 1) > LOCK_TOLERANCE:
        raise ValueError(f"band {code} reaches only {f_lock / 1e9:.4f} GHz at {vlock:.4f} V")

    # Measure the duty at the ring, the mux and the driver
    t = columns[:, 0]
    figures = {}
    for index, name in enumerate(NODES, start=1):
        duty, frequency, cycles = clock_figures(t, columns[:, index], vdd, start, run_cycles(target))
        figures[name] = (duty, frequency)
        log(f"{name:4s} {duty:6.2f} % at {frequency / 1e9:.4f} GHz over {cycles} cycles")
    check_frequency(figures["ring"][1], target)
    check_steps(trials, figures["ring"][1])

    print(f"duty_pct = {figures['out'][0]:.3f}")
    print(f"ring_duty_pct = {figures['ring'][0]:.3f}")
    print(f"mux_duty_pct = {figures['mux'][0]:.3f}")
    print(f"band_code = {code}")
    print(f"vlock_v = {vlock:.4f}")
    print(f"freq_ghz = {figures['ring'][1] / 1e9:.4f}")
    print(f"trials = {len(trials)}")
    log(f"done in {time.time() - started:.0f} s")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError) as error:
        print(f"duty bench failed: {error}", file=sys.stderr)
        sys.exit(1)
