#!/usr/bin/env python3
"""Bypass mux switching on the transistor core with the logic co-simulated."""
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
import cosim  # noqa: E402
import environment  # noqa: E402
import loop  # noqa: E402
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
RATIO = 10
T_REF = loop.T_REF
T_RING = T_REF / RATIO
EDGE = 60e-12
KIT_CELLS = ("sky130_fd_sc_hd__dfrtp_1", "sky130_fd_sc_hd__nand2_1")

# Simulator settings
# The step gives at least 50 points to a ring cycle at the 1.0 GHz lock point
# and five on the output's 100 ps edges. reltol 5e-3 costs 0.64 of the run at
# 1e-3, and at tt every pulse and margin agreed with 1e-3 within 2 ps. The
# XSPICE bridges make ngspice lower trtol to 1 for the whole circuit, so it is
# set back to the analog default of 7. In two hand runs side by side at tt, both
# with KLU, the transient took 8.4 CPU minutes at trtol 7 against 9.8 at trtol
# 1, and every pulse agreed within 2 ps with the other run and with a sign-off
# run on Sparse.
# The step is kept off the 10 ps grid on which the bench places its edges. At
# exactly 20 ps, four runs at tt stopped with Timestep too small (a step of
# 2.5e-23 s) exactly on a moved reference edge, at three different edges.
STEP = 19.9e-12
RELTOL = 5e-3
TRTOL = 7

# Reference rising edges sit midway between the register clock's rising edges,
# so a moved edge never changes the cycle in which a write is captured.
FIRST_EDGE = 5e-9

# Register writes
# The band override goes first, so that the logic drives the locked pins from
# about 105 ns, ahead of the handover. The lock detector's first window keeps
# the reset length of 64 cycles, and lock is declared about 900 ns into the
# run at tt, well before the reference is stopped.
RESET_RELEASE_NS = 5.0
SETUP_WRITES = ((5.0, cosim.BAND, cosim.OVERRIDE), (10.0, cosim.LOCK, cosim.WINDOW_16))
RING = cosim.ENABLE | cosim.FIVE
BYPASS = cosim.ENABLE | cosim.FIVE | cosim.BYPASS
BYPASS_RING_OFF = cosim.FIVE | cosim.BYPASS
RING_OFF = cosim.FIVE

# Locked start
# The logic's reset state holds the pump, presets vctrl and keeps the ring off
# until the band override lands at about 105 ns, which would leave the loop to
# pull in and the floor filters to relax over microseconds. The bench holds
# those pins at their locked levels from the operating point on, and the
# logic takes them over once it drives the same levels.
HANDOVER = 150e-9

# Switch series
# A write reaches its pin about 95 ns after it is issued, and a switch settles
# within 30 ns of its pin. The register transfer takes four pclk cycles from
# one request to the next, so writes come every 80 ns: closer writes would
# queue behind the acknowledge and merge. The run starts locked, so the first
# switch is written as soon as the setup writes have drained.
FIRST_SWITCH_NS = 170.0
SPACING_NS = 80.0
AFTER_SETTLE = 20e-9

# Edge moves in ring periods
# They step by 108 degrees. The ring's phase still drifts against the reference
# by up to about 70 degrees between switches of one direction, so the phases
# reached are printed, and the duty cases add further ones.
TO_REF_SHIFTS = (0.0, 0.3, 0.6, 0.9, 0.45)
TO_RING_SHIFTS = (0.0, 0.3, 0.6, 0.9)

# Ring duty
# A kit device beside each transistor of the ring's first tap inverter, switched
# in from the bench, moves the duty of the ring's clock to about 55 % or 45 %,
# the ends of the range that the specification allows at the output. Both stay in the
# netlist throughout, so the ring's load does not change when they switch.
SKEWED = (("high", 0.15, 0.15), ("low", 0.75, 0.75))
# Widths of the n and p devices in um, from open-loop runs of the ring at the
# sign-off corner of each process, then widened by what the closed loop read
# short of 55 and 45 %. A run at a crossing of the ranges takes its process's
# widths, and the duty they give there is printed, not assumed.
SKEW_WIDTHS = {"tt": (1.5, 1.3), "ss": (1.3, 0.7), "ff": (1.65, 2.2)}
SKEW_LEAD = 8e-9

# Stopped reference, in reference periods
# The flag rises 3.5 periods after the last edge. The stop lasts long enough for
# a write that reached the mux through the register clock alone.
STOP_AFTER_SWITCH = 5
FLAG_WAIT = 3.75 * T_REF
STOPPED_PERIODS = 14

# Gaps before the later writes
# After the reference returns, bypass follows the register until ref_lost has
# fallen and the write made during the stop is acknowledged, about 100 ns. The
# probe has no fb, so it never raises ref_lost and times the later pins as if
# they came through the sequencer, so the next write waits until then.
RETURN_WAIT_NS = 140.0
RING_OFF_WAIT_NS = 80.0
DISABLED_WAIT_NS = 60.0

SAVE = ("v(out)", "v(xcore.clk)", "v(ref)", "v(bypass)", "v(enable)", "v(ref_lost)",
        "v(logic_locked)", "v(xcore.fb)", "v(xcore.xmux.request_pll)",
        "v(xcore.xmux.en_pll)", "v(xcore.xmux.en_ref)", "v(xcore.vctrl)")
NAMES = ("out", "clk", "ref", "bypass", "enable", "ref_lost", "locked", "fb",
         "request_pll", "en_pll", "en_ref", "vctrl")


def log(text):
    print(text, file=sys.stderr, flush=True)


# Reference stimulus

class Reference:
    """A reference whose cycles can be moved or left out one at a time."""

    def __init__(self, cycles, period=T_REF, first=FIRST_EDGE):
        if cycles < 1:
            raise ValueError("a reference needs at least one cycle")
        self.rises = first + period * np.arange(cycles)
        self.falls = self.rises + period / 2
        self.present = np.ones(cycles, dtype=bool)

    def cycle_at(self, time_s):
        """Index of the last present cycle that rises at or before a time."""
        index = np.nonzero(self.present & (self.rises <= time_s))[0]
        if index.size == 0:
            raise ValueError(f"no reference cycle rises before {time_s:.4g} s")
        return int(index[-1])

    def shift_cycle(self, index, delay):
        """Move both edges of one cycle later."""
        self.rises[index] += delay
        self.falls[index] += delay

    def shift_falls(self, indices, delay):
        """Move the falling edges of some cycles later, so that their high phase grows."""
        for index in indices:
            self.falls[index] += delay

    def stop(self, first, last):
        """Leave out cycles first to last, the reference staying low."""
        self.present[first:last + 1] = False

    def edges(self):
        return self.rises[self.present], self.falls[self.present]

    def pwl(self, vdd, edge=EDGE):
        """An ngspice PWL source specification that places every edge."""
        points = ["0 0"]
        last = 0.0
        for rise, fall in zip(*self.edges()):
            if rise <= last + edge or fall <= rise + edge:
                raise ValueError(f"reference edges at {rise:.4g} s are too close")
            points += [f"{rise:.7g} 0", f"{rise + edge:.7g} {vdd:.4g}",
                       f"{fall:.7g} {vdd:.4g}", f"{fall + edge:.7g} 0"]
            last = fall + edge
        return "pwl(" + " ".join(points) + ")"


# Logic pin timing, from Icarus alone

PROBE = """`timescale 1ns/1ps
module bypass_probe;
  logic [3:0]  from_core = 4'b0000;
  logic [{top_bit}:0] to_core;
  pll_control_cosim logic_under_test (.from_core(from_core), .to_core(to_core));
  initial begin
    `include "probe_reference.svh"
    #50 $finish;
  end
{watches}
endmodule
"""
WATCHED = ("bypass", "enable", "hold", "preset", "band0", "band1", "band2", "band3", "band4")


def pin_changes(folder, writes, reference, delay=EDGE / 2 + 100e-12):
    """Times at which the logic moves its bypass and enable pins, from Icarus alone.

    The reference reaches the logic delay after each source edge starts, about
    the kit buffer in front of the core. The pins depend only on the reference
    and the register clock, so the divided clock is left low.
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    cosim.write_schedule(folder / "cosim_writes.svh", writes, RESET_RELEASE_NS)
    changes = sorted([(t + delay, 1) for t in reference.edges()[0]]
                     + [(t + delay, 0) for t in reference.edges()[1]])
    lines, now = [], 0.0
    for at, level in changes:
        lines.append(f"#{(at - now) * 1e9:.4f} from_core[3] = 1'b{level};")
        now = at
    (folder / "probe_reference.svh").write_text("\n".join(lines) + "\n")
    bit = {name: len(cosim.TO_CORE) - 1 - index for index, name in enumerate(cosim.TO_CORE)}
    watches = [f'  always @(to_core[{bit[name]}]) $display("{name} %0.4f %b", $realtime, '
               f'to_core[{bit[name]}]);' for name in WATCHED]
    (folder / "bypass_probe.sv").write_text(PROBE.format(watches="\n".join(watches),
                                                         top_bit=len(cosim.TO_CORE) - 1))
    rtl = cosim.ROOT / "rtl"
    sources = sorted(str(path) for path in rtl.glob("*.sv"))
    sources += [str(cosim.WRAPPER), str(folder / "bypass_probe.sv")]
    target = folder / "probe.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-s", "bypass_probe", "-I", str(rtl),
                               "-I", str(folder), "-o", str(target)] + sources,
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise SystemExit(f"bypass: iverilog failed on the probe:\n{compiled.stderr}")
    ran = subprocess.run(["vvp", "-n", str(target)], capture_output=True, text=True, cwd=folder)
    if ran.returncode != 0:
        raise SystemExit(f"bypass: the probe failed:\n{ran.stderr}")
    return parse_pin_changes(ran.stdout)


def parse_pin_changes(text):
    """Pin changes from the probe's output, as {pin: [(seconds, level), ...]}."""
    changes = {name: [] for name in WATCHED}
    for line in text.splitlines():
        match = re.fullmatch(rf"({'|'.join(WATCHED)}) (\d+(?:\.\d*)?) ([01xz])", line.strip())
        if match is None:
            continue
        name, at, level = match.groups()
        if level not in "01":
            raise ValueError(f"the probe saw {name} = {level} at {at} ns")
        changes[name].append((float(at) * 1e-9, int(level)))
    if not changes["bypass"] and not changes["enable"]:
        raise ValueError("the probe reported no pin changes")
    return changes


def change_after(changes, pin, after, level):
    """First change of a pin to a level after a time."""
    for at, value in changes[pin]:
        if at > after and value == level:
            return at
    raise ValueError(f"{pin} never goes to {level} after {after * 1e9:.1f} ns")


# Schedule

def start_pins(code):
    """Pins held at the locked loop's levels until the logic drives them."""
    levels = {"enable": 1, "hold": 0, "preset": 0}
    levels.update({f"band{bit}": (code >> bit) & 1 for bit in range(5)})
    return cosim.StartPins(levels, HANDOVER)


class Case:
    """One switch, from its write (or the stop of the reference) to 20 ns after it settles.

    expect lists the (node, level) moves that make up the switch, target the
    clock that the output must follow afterwards (None for a still output),
    and ring_side the level that the mux's ring-side enable takes while the
    ring runs, whose timing is held against the ring's low phase.
    """

    def __init__(self, name, data, target, expect, ring_side=None, direction=None, shift=0.0,
                 skew=None):
        self.name = name
        self.skew = skew
        self.data = data
        self.target = target
        self.expect = expect
        self.ring_side = ring_side
        self.direction = direction
        self.shift = shift
        self.write_ns = None
        self.start = None
        self.pin = None
        self.launch = None
        self.deadline = None


def plan():
    """The cases in the order that they run."""
    def to_ref(suffix, shift, skew=None):
        return Case(f"to_ref_{suffix}", BYPASS, "ref", (("en_pll", 0), ("en_ref", 1)),
                    ring_side=0, direction="to_ref", shift=shift, skew=skew)

    def to_ring(suffix, shift, skew=None):
        return Case(f"to_ring_{suffix}", RING, "ring", (("en_ref", 0), ("en_pll", 1)),
                    ring_side=1, direction="to_ring", shift=shift, skew=skew)

    cases = []
    for index, shift in enumerate(TO_RING_SHIFTS):
        cases += [to_ref(index + 1, TO_REF_SHIFTS[index]), to_ring(index + 1, shift)]
    for skew, to_ref_shift, to_ring_shift in SKEWED:
        cases += [to_ref(f"duty_{skew}", to_ref_shift, skew),
                  to_ring(f"duty_{skew}", to_ring_shift, skew)]
    for index in range(len(TO_RING_SHIFTS), len(TO_REF_SHIFTS)):
        cases.append(to_ref(index + 1, TO_REF_SHIFTS[index]))
    cases += [Case("stopped_reference", RING, "ring",
                   (("ref_lost", 1), ("en_ref", 0), ("en_pll", 1)), ring_side=1),
              Case("bypass_enable_low", BYPASS_RING_OFF, "ref",
                   (("en_pll", 0), ("en_ref", 1), ("enable", 0)), ring_side=0),
              Case("to_disabled_ring", RING_OFF, None, (("en_ref", 0),)),
              Case("disabled_ring", BYPASS_RING_OFF, "ref",
                   (("enable", 1), ("en_ref", 1), ("enable", 0)))]
    return cases


def skew_lines(cases, vdd, process):
    """The ring's duty devices and the bench sources that switch them in, case by case."""
    if process not in SKEW_WIDTHS:
        raise SystemExit(f"bypass: no duty device widths for process {process}")
    n_width, p_width = SKEW_WIDTHS[process]
    changes = {"high": [], "low": []}
    state = None
    for case in cases:
        if case.skew != state:
            at = case.pin - SKEW_LEAD
            if state is not None:
                changes[state].append((at, False))
            if case.skew is not None:
                changes[case.skew].append((at, True))
            state = case.skew
    sources = {}
    for skew, active_low in (("high", False), ("low", True)):
        points = [(0.0, active_low)]
        for at, on in changes[skew]:
            points += [(at, points[-1][1]), (at + EDGE, on != active_low)]
        sources[skew] = "pwl(" + " ".join(f"{at:.7g} {vdd if level else 0:.4g}"
                                          for at, level in points) + ")"
    ta, o3 = "xcore.xvco.xring.ta", "xcore.xvco.xring.o3"
    return [f"vskew_high_source skew_high_source 0 {sources['high']}",
            "xskew_high_buffer skew_high_source 0 0 vbench vbench skew_high sky130_fd_sc_hd__buf_2",
            f"vskew_low_source skew_low_b_source 0 {sources['low']}",
            "xskew_low_buffer skew_low_b_source 0 0 vbench vbench skew_low_b "
            "sky130_fd_sc_hd__buf_2",
            f"xskew_n {ta} {o3} skew_n 0 sky130_fd_pr__nfet_01v8 w={n_width} l=0.15",
            f"xskew_n_switch skew_n skew_high 0 0 sky130_fd_pr__nfet_01v8 w={2 * n_width} l=0.15",
            f"xskew_p {ta} {o3} skew_p vdd sky130_fd_pr__pfet_01v8 w={p_width} l=0.15",
            f"xskew_p_switch skew_p skew_low_b vdd vdd sky130_fd_pr__pfet_01v8 "
            f"w={2 * p_width} l=0.15"]


def next_grid(time_ns, grid=10.0):
    return float(grid * np.ceil(time_ns / grid - 1e-9))


def schedule(folder, code):
    """Writes, reference and cases, with each switch's ring phase set by a moved edge.

    With the loop locked the logic launches every switch at the same ring
    phase. A switch to the reference is launched by one reference edge, so that
    cycle is moved later by a fraction of a ring period: the ring, locked to
    the edges before it, has not followed when the request meets it. A switch
    back to the ring reaches the ring side when the reference side's latch
    opens on a falling reference edge, which nothing else in the design uses,
    so the falling edges of that switch's cycles are moved instead.
    """
    folder = Path(folder)
    cases = plan()
    series = [case for case in cases if case.direction]
    stopped, ring_off_write, to_disabled, disabled = cases[len(series):]
    writes = [(at, address, data | (code if address == cosim.BAND else 0))
              for at, address, data in SETUP_WRITES]
    for index, case in enumerate(series):
        case.write_ns = FIRST_SWITCH_NS + index * SPACING_NS
        case.start = case.write_ns * 1e-9
    writes += [(case.write_ns, cosim.CTRL, case.data) for case in series]

    # Stop the reference once the last switch of the series has settled
    reference = Reference(int((FIRST_SWITCH_NS + (len(series) + 8) * SPACING_NS) * 1e-9 / T_REF)
                          + STOPPED_PERIODS)
    changes = pin_changes(folder / "probe", writes, reference)
    last = reference.cycle_at(change_after(changes, "bypass", series[-1].start, 1))
    stop_first = last + STOP_AFTER_SWITCH + 1
    stopped.start = reference.rises[stop_first - 1]
    stopped.write_ns = next_grid((stopped.start + FLAG_WAIT) * 1e9)
    stopped.deadline = reference.rises[stop_first + STOPPED_PERIODS]
    reference.stop(stop_first, stop_first + STOPPED_PERIODS - 1)

    # Then the write that sets bypass and clears enable, and the disabled ring
    ring_off_write.write_ns = next_grid(stopped.deadline * 1e9 + RETURN_WAIT_NS)
    to_disabled.write_ns = ring_off_write.write_ns + RING_OFF_WAIT_NS
    disabled.write_ns = to_disabled.write_ns + DISABLED_WAIT_NS
    for case in (ring_off_write, to_disabled, disabled):
        case.start = case.write_ns * 1e-9
    writes += [(case.write_ns, cosim.CTRL, case.data)
               for case in (stopped, ring_off_write, to_disabled, disabled)]

    # Find each switch's launching cycle, then move its edges
    changes = pin_changes(folder / "probe", writes, reference)
    for case in series:
        case.launch = reference.cycle_at(change_after(changes, "bypass", case.start,
                                                      int(case.target == "ref")))
        if case.direction == "to_ref":
            reference.shift_cycle(case.launch, case.shift * T_RING)
        else:
            reference.shift_falls(range(case.launch, case.launch + 4), case.shift * T_RING)

    # Check that the moved edges launch the same switches
    changes = pin_changes(folder / "probe", writes, reference)
    for case in cases:
        if case is stopped:
            case.pin = case.start
            continue
        case.pin = change_after(changes, "bypass", case.start, int(case.target == "ref"))
        if case.direction and reference.cycle_at(case.pin) != case.launch:
            raise SystemExit("bypass: moving the edges changed the cycle that launches "
                             f"{case.name}")
    if cases[0].pin < HANDOVER:
        raise SystemExit("bypass: the first switch comes before the logic takes over the pins")
    try:
        start_pins(code).check(changes)
    except ValueError as error:
        raise SystemExit(f"bypass: {error}")
    end = change_after(changes, "enable", disabled.start, 0) + AFTER_SETTLE + 5e-9
    return writes, reference, cases, end


# Measurement

def transitions(t, v, vdd, start, stop):
    """Full swings of the output inside [start, stop], as (time, rising).

    The output is low at or below 20 % of the supply and high at or above
    80 %. A swing is timed where it last crosses half the supply before it
    reaches the other level. Raises on a runt, an excursion out of one level
    that returns to it without reaching the other.
    """
    t, v = measure._waveform(t, v)
    if not t[0] <= start < stop <= t[-1]:
        raise ValueError(f"window {start:.4g} to {stop:.4g} s lies outside the trace")
    inside = np.nonzero((t >= start) & (t <= stop))[0]
    t, v = t[inside[0]:inside[-1] + 1], v[inside[0]:inside[-1] + 1]
    level = np.where(v >= 0.8 * vdd, 1, np.where(v <= 0.2 * vdd, -1, 0))
    settled = np.nonzero(level)[0]
    found = []
    for before, after in zip(settled, settled[1:]):
        if level[before] == level[after]:
            if after > before + 1:
                side = "high" if level[before] > 0 else "low"
                raise ValueError(f"runt at {t[before] * 1e9:.3f} ns: the output left the {side} "
                                 f"level and returned within {(t[after] - t[before]) * 1e12:.0f} ps")
            continue

        # Time the swing at its last crossing of half the supply
        span = slice(before, after + 1)
        rising = bool(level[after] > 0)
        found.append((last_crossing(t[span], v[span], vdd / 2, rising), rising))
    return found


def last_crossing(t, v, half, rising):
    """Last crossing of half in one direction, interpolated, inside a swing."""
    above = v >= half
    index = np.nonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])[0][-1]
    fraction = (half - v[index]) / (v[index + 1] - v[index])
    return float(t[index] + fraction * (t[index + 1] - t[index]))


def pulses(t, v, vdd, start, stop):
    """Pulses between consecutive full swings inside [start, stop], as (begin, width, high)."""
    found = transitions(t, v, vdd, start, stop)
    return [(begin, later - begin, rising)
            for (begin, rising), (later, _) in zip(found, found[1:])]


def shortest_pulse(t, v, vdd, start, stop):
    """Width of the shortest high or low pulse inside [start, stop]."""
    found = pulses(t, v, vdd, start, stop)
    if not found:
        raise ValueError(f"no whole pulse from {start * 1e9:.2f} to {stop * 1e9:.2f} ns")
    return min(width for _, width, _ in found)


def first_crossing(t, v, level, after, rising):
    """First crossing of level in a direction after a time, or None."""
    edges = measure.rising_edges(t, v, level) if rising else measure.falling_edges(t, v, level)
    edges = edges[edges > after]
    return float(edges[0]) if edges.size else None


def phase_degrees(event, clock_rises):
    """Phase of an event in the clock's cycle, from the rising edge before it."""
    clock_rises = np.asarray(clock_rises, dtype=float)
    before = clock_rises[clock_rises <= event]
    after = clock_rises[clock_rises > event]
    if before.size == 0 or after.size == 0:
        raise ValueError(f"no clock cycle around {event:.4g} s")
    return 360.0 * (event - before[-1]) / (after[0] - before[-1])


def margins(event, clock_rises, clock_falls):
    """Time from the clock's last falling edge to an event, and from the event to its next rise."""
    falls = np.asarray(clock_falls, dtype=float)
    rises = np.asarray(clock_rises, dtype=float)
    before = falls[falls <= event]
    after = rises[rises > event]
    if before.size == 0 or after.size == 0:
        raise ValueError(f"no clock low phase around {event:.4g} s")
    return event - before[-1], after[0] - event


def duty_pct(rises, falls, start, stop):
    """Mean high share of the clock's whole cycles in [start, stop], in percent."""
    rises = np.asarray(rises, dtype=float)
    falls = np.asarray(falls, dtype=float)
    rises = rises[(rises >= start) & (rises <= stop)]
    if rises.size < 3:
        raise ValueError(f"{rises.size} clock cycles from {start * 1e9:.2f} to {stop * 1e9:.2f} ns")
    highs = [falls[(falls > rise) & (falls < later)] for rise, later in zip(rises, rises[1:])]
    if any(high.size != 1 for high in highs):
        raise ValueError("the clock does not fall once in each cycle")
    periods = np.diff(rises)
    return float(100 * np.mean([(high[0] - rise) / period
                                for high, rise, period in zip(highs, rises, periods)]))


def follows(out_rises, source_rises, start, stop):
    """True when the output rises once for each rise of the source in [start, stop].

    A source of None means that the output must stay still.
    """
    out_rises = np.asarray(out_rises, dtype=float)
    count = np.count_nonzero((out_rises >= start) & (out_rises <= stop))
    if source_rises is None:
        return count == 0
    source_rises = np.asarray(source_rises, dtype=float)
    expected = np.count_nonzero((source_rises >= start) & (source_rises <= stop))
    return expected >= 2 and abs(count - expected) <= 1


def settle_time(t, wave, expect, start, half):
    """Time of the last of a switch's moves, each the first one of its node after the one before."""
    settled, seen = start, {}
    for node, level in expect:
        crossed = first_crossing(t, wave[node], half, seen.get(node, start), bool(level))
        if crossed is None:
            raise ValueError(f"{node} never went {'high' if level else 'low'}")
        seen[node] = crossed
        settled = max(settled, crossed)
    return settled


def measure_case(case, wave, half, limit):
    """Settle time, window end and shortest output pulse of one case.

    limit is the first pin change of the next case, before which the
    window must close.
    """
    t = wave["t"]
    settled = settle_time(t, wave, case.expect, case.start, half)
    if case.deadline is not None and settled > case.deadline:
        raise ValueError(f"the switch waited for the reference, settling at {settled * 1e9:.2f} ns "
                         f"after its return at {case.deadline * 1e9:.2f} ns")
    stop = settled + AFTER_SETTLE
    if stop > limit:
        raise ValueError(f"settled at {settled * 1e9:.2f} ns, less than 20 ns before "
                         f"the next switch at {limit * 1e9:.2f} ns")
    source = {"ref": wave["ref_rises"], "ring": wave["clk_rises"], None: None}[case.target]
    if not follows(wave["out_rises"], source, settled + 2e-9, stop):
        raise ValueError("the output does not follow the selected clock after the switch")
    return settled, stop, shortest_pulse(t, wave["out"], 2 * half, case.start, stop)


def ring_request(case, wave, reference, half):
    """Time at which the switch's request reaches the ring side's synchroniser.

    Raises unless the request came straight after the switch's moved
    reference edge.
    """
    t = wave["t"]
    if case.direction == "to_ref":
        moved = [reference.rises[case.launch] + EDGE / 2]
        launched = first_crossing(t, wave["bypass"], half, case.start, True)
        request = None if launched is None else first_crossing(t, wave["request_pll"], half,
                                                               launched, False)
    else:
        moved = reference.falls[case.launch:case.launch + 4] + EDGE / 2
        launched = request = first_crossing(t, wave["request_pll"], half, case.pin, True)
    if request is None or not any(0 < launched - edge < 2e-9 for edge in moved):
        raise ValueError("the switch did not follow its moved reference edge")
    return request


def check_transient(log_text, t, stop):
    """Raise when the run's log holds an abort or its data end before the stop time."""
    measure.check_run_log(log_text, "bypass transient")
    measure.check_run_end(t, stop, "bypass transient")


def suffix(case):
    """Name of a switch within its direction."""
    return case.name[len(case.direction) + 1:]


# Run

def parse_arguments():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--step", type=float, default=STEP, help="largest time step, seconds")
    parser.add_argument("--reltol", type=float, default=RELTOL, help="ngspice reltol")
    parser.add_argument("--trtol", type=float, default=TRTOL,
                        help="truncation error tolerance, 1 being what XSPICE sets by itself")
    parser.add_argument("--band", type=int, help="skip the search with this band (hand runs)")
    parser.add_argument("--vlock", type=float, help="lock voltage with --band, vdd/2 without it")
    parser.add_argument("--tag", default="", help="suffix of the hand run's folder")
    arguments = parser.parse_args()
    if arguments.band is not None and "SIGNOFF_DIR" in os.environ:
        parser.error("the sign-off run finds its own band")
    return arguments


def hand_netlist(folder, header):
    """The cells from circuits/ with the kit cells that they use."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "cells.spice"
    path.write_text("\n".join(schematic.read_text() for schematic in environment.schematics(loop.CELLS)))
    include = environment.kit_cells(KIT_CELLS, header, path, folder)
    if include:
        path.write_text(path.read_text() + "\n" + Path(include.split()[1]).read_text())
    return path


def make_setup(arguments):
    if "SIGNOFF_HEADER" in os.environ:
        header, netlist, folder, corner, vdd = environment.signoff_environment("bypass")
    else:
        corner = arguments.corner
        header = ROOT / "build" / "headers" / f"{corner}.spice"
        folder = ROOT / "build" / "bypass" / f"{corner}{arguments.tag}"
        netlist = hand_netlist(folder / "netlist", header)
        vdd = {"tt": 1.8, "ss": 1.71, "ff": 1.89}[corner]
    return loop.Setup(corner, RATIO, header, netlist, folder, vdd)


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    environment.report_cpu_time()
    arguments = parse_arguments()
    setup = make_setup(arguments)
    vdd = setup.vdd
    started = time.time()
    log(f"bypass: corner {setup.corner}, folder {setup.folder}")

    # Find the band and its lock voltage open loop
    if arguments.band is None:
        code, seen = loop.search_band(setup)
        vlock, flock, _ = loop.search_voltage(setup, code, seen[code])
        log(f"bypass: band {code} runs at {flock / 1e9:.4f} GHz at {vlock:.4f} V")
    else:
        code = arguments.band
        vlock = arguments.vlock if arguments.vlock is not None else vdd / 2
    search_cpu = child_cpu()
    log(f"bypass: band {code}, lock voltage {vlock:.4f} V ({(time.time() - started) / 60:.1f} min)")

    # Build the logic and the reference
    writes, reference, cases, end = schedule(setup.folder, code)
    cosim.build(setup.folder, writes, RESET_RELEASE_NS)
    for case in cases:
        log(f"bypass: {case.name} from {case.start * 1e9:.1f} ns"
            + (f", pin at {case.pin * 1e9:.2f} ns" if case.pin else ""))

    # Run the core with the logic
    process = os.environ.get("SIGNOFF_PROCESS", setup.corner)
    extra = [f".options reltol={arguments.reltol:g}"] + skew_lines(cases, vdd, process)
    # Start at the lock voltage with the pins at their locked levels
    path, data = cosim.core_deck(setup, "bypass", vlock, end, reference.pwl(vdd),
                                 arguments.step, SAVE, extra,
                                 control=[f"set xtrtol={arguments.trtol:g}"],
                                 start=start_pins(code))
    log(f"bypass: transient of {end * 1e9:.0f} ns at steps of {arguments.step * 1e12:.1f} ps "
        f"with trtol {arguments.trtol:g}")
    columns, seconds = loop.simulate(setup, path, data)
    try:
        check_transient((setup.folder / f"{path.stem}.log").read_text(), columns[:, 0], end)
    except ValueError as error:
        raise SystemExit(f"bypass: {error}, see {path.stem}.log")
    transient_cpu = child_cpu() - search_cpu
    log(f"bypass: transient took {seconds / 60:.1f} min")
    wave = {"t": columns[:, 0]}
    wave.update({name: columns[:, index + 1] for index, name in enumerate(NAMES)})
    t, half = wave["t"], vdd / 2
    wave["out_rises"] = measure.rising_edges(t, wave["out"], half)
    wave["ref_rises"] = measure.rising_edges(t, wave["ref"], half)
    wave["clk_rises"] = measure.rising_edges(t, wave["clk"], half)
    clk_falls = measure.falling_edges(t, wave["clk"], half)

    # Each case up to the next one's first pin change
    locked_at = first_crossing(t, wave["locked"], half, 0.0, True)
    figures, failures, ring_margins = {}, [], []
    duties = {"high": [], "low": []}
    limits = [case.pin for case in cases[1:]] + [t[-1]]
    for case, limit in zip(cases, limits):
        try:
            if case.deadline is not None and (locked_at is None or locked_at > case.start):
                raise ValueError("lock was not declared before the reference stopped")
            settled, stop, shortest = measure_case(case, wave, half, limit)
            if case.direction:
                request = ring_request(case, wave, reference, half)
                figures[f"{case.direction}_phase_deg_{suffix(case)}"] = phase_degrees(
                    request, wave["clk_rises"])
            if case.skew is not None:
                duties[case.skew].append(duty_pct(wave["clk_rises"], clk_falls,
                                                  case.pin - SKEW_LEAD + 1e-9, case.pin + 40e-9))
            if case.ring_side is not None:
                edge = first_crossing(t, wave["en_pll"], half, case.start, bool(case.ring_side))
                ring_margins.append(margins(edge, wave["clk_rises"], clk_falls))
        except ValueError as error:
            failures.append(f"{case.name}: {error}")
            log(f"bypass: {case.name} failed: {error}")
            continue
        name = (f"{case.direction}_pulse_ps_{suffix(case)}" if case.direction
                else f"{case.name}_pulse_ps")
        figures[name] = shortest * 1e12
        log(f"bypass: {case.name} settled at {settled * 1e9:.2f} ns, "
            f"shortest pulse {shortest * 1e12:.0f} ps")

    # Figures
    print(f"band_code = {code}")
    print(f"vlock_v = {vlock:.4f}")
    if locked_at is not None:
        print(f"lock_declared_ns = {locked_at * 1e9:.0f}")
    for name, value in figures.items():
        print(f"{name} = {value:.1f}")
    for skew, values in duties.items():
        if values:
            print(f"ring_duty_{skew}_pct = {np.mean(values):.2f}")
    if ring_margins:
        print(f"ring_enable_after_fall_ps = {min(m[0] for m in ring_margins) * 1e12:.0f}")
        print(f"ring_enable_before_rise_ps = {min(m[1] for m in ring_margins) * 1e12:.0f}")
    print(f"search_cpu_minutes = {search_cpu / 60:.1f}")
    print(f"transient_cpu_minutes = {transient_cpu / 60:.1f}")
    print(f"run_minutes = {(time.time() - started) / 60:.1f}")
    if failures:
        raise SystemExit("bypass: " + "; ".join(failures))
    print(f"min_pulse_ps = {min(v for k, v in figures.items() if '_pulse_ps' in k):.1f}")


if __name__ == "__main__":
    main()
