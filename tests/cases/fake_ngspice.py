"""Stand-in for ngspice in batch and pipe mode."""
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

VDD = 1.8
T_REF = 10e-9
EDGE = 60e-12
# Divided clock's offset in the closed loop: a decay from the initial error to a static one
INITIAL_OFFSET = -1.6e-9
STATIC_OFFSET = 20e-12
DECAY = 60e-9


def frequency(code, vctrl):
    """The ring's known frequency at a band code and a starting vctrl."""
    return 1.05e9 * (1 + 0.3 * (vctrl - 0.9)) * (1 - 0.02 * code)


def offset(t, release, locking=True):
    """The divided clock's offset from a reference edge at t."""
    if not locking:
        return INITIAL_OFFSET / 4
    after = np.maximum(np.asarray(t) - release, 0.0)
    return STATIC_OFFSET + (INITIAL_OFFSET - STATIC_OFFSET) * np.exp(-after / DECAY)


def pulses(rises, stop):
    """Corner points of a train of half-period pulses rising at the given times."""
    times, levels = [0.0], [0.0]
    for rise in rises:
        for time, level in ((rise, 0.0), (rise + EDGE, VDD),
                            (rise + T_REF / 2, VDD), (rise + T_REF / 2 + EDGE, 0.0)):
            if time < stop:
                times.append(time)
                levels.append(level)
    return np.array(times), np.array(levels)


class ClosedLoop:
    """Reference and divided clock of a closed-loop deck, up to any end time."""

    def __init__(self, text):
        self.first = float(re.search(r"vref_source ref_source 0 pulse\(\S+ \S+ (\S+)", text).group(1))
        self.release = float(re.search(r"vhold_source hold_source 0 pwl\(0 \S+ (\S+)", text).group(1))
        self.locking = os.environ.get("FAKE_NGSPICE_LOCK", "") != "never"

    def columns(self, vectors, end):
        rises = self.first + T_REF * np.arange(int((end - self.first) / T_REF) + 2)
        ref_t, ref_v = pulses(rises, end)
        fb_t, fb_v = pulses(rises + offset(rises, self.release, self.locking), end)
        t = np.unique(np.concatenate([ref_t, fb_t, np.arange(0, end, 1e-9), [end]]))
        t = t[t <= end]
        waves = {"v(ref)": np.interp(t, ref_t, ref_v), "v(xcore.fb)": np.interp(t, fb_t, fb_v)}
        return [t] + [waves.get(name, np.full(t.size, VDD / 2)) for name in vectors]


def write(path, columns):
    with open(path, "w") as handle:
        for row in zip(*columns):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def main():

    # Pick a failure: error, short, nodata, exit, interrupted or abort
    fault = os.environ.get("FAKE_NGSPICE_FAULT", "")
    starts = os.environ.get("FAKE_NGSPICE_STARTS")
    if starts:
        with open(starts, "a") as handle:
            handle.write(f"{os.getpid()}\n")
    deck = Path(sys.argv[-1])
    if not deck.is_file():
        print(f"Error: no deck {deck}", flush=True)
        return 1
    text = deck.read_text()
    closed = ClosedLoop(text) if "vref_source ref_source 0 pulse" in text else None
    bits, vctrl, stop, step = [0] * 5, 0.0, 0.0, 0.0
    pause, now = None, 0.0
    control = text.split(".control")[1].split(".endc")[0].splitlines() if ".control" in text else []

    # Take a batch deck's pins, start and commands from the deck itself
    if "-b" in sys.argv:
        for line in text.splitlines():
            words = line.split()
            if words and words[0].startswith("vband") and words[0].endswith("_source"):
                bits[int(words[0][5])] = float(words[-1]) > VDD / 2
            if words and words[0] == ".ic":
                vctrl = float(words[1].split("=")[1])
        commands = control
    elif fault == "interrupted":
        print("Error: unknown subckt: xcore.xbias", flush=True)
        print("    Simulation interrupted due to error!", flush=True)
        sys.stdin.read()
        return 0
    else:
        for line in control:
            if line.split()[:1] == ["echo"]:
                print(" ".join(line.split()[1:]), flush=True)
        commands = sys.stdin

    for line in commands:
        words = line.split()
        if not words:
            continue
        if words[0] == "alter" and words[1].startswith("vband"):
            bits[int(words[1][5])] = float(words[-1]) > VDD / 2
        elif words[0] == "alter" and words[1] == "vstart_level":
            vctrl = float(words[-1])
        elif words[0] == "stop" and words[1:3] == ["when", "time"]:
            pause = float(words[-1].replace("n", "e-9"))
        elif words[0] == "tran":
            step, stop = float(words[1]), float(words[2])
            if fault == "exit":
                return 1
            now = stop if pause is None else min(pause, stop)
            if fault == "abort" and now > stop / 3:
                now = stop / 3
                print(f"doAnalyses: TRAN:  Timestep too small; time = {now:g}, timestep = 1.25e-22",
                      flush=True)
                print("tran simulation(s) aborted", flush=True)
            elif now < stop:
                print(f"1 : condition met: stop  when time > {pause:g}", flush=True)
                print("tran simulation interrupted", flush=True)
        elif words[0] == "wrdata":
            if fault == "error":
                print("Error: no such vector", flush=True)
                continue
            if fault == "nodata":
                continue
            end = stop / 2 if fault == "short" else now
            if closed:
                write(words[1], closed.columns(words[2:], end))
                continue
            code = sum(bit << index for index, bit in enumerate(bits))
            f = frequency(code, vctrl)
            times = sorted(set([index * step for index in range(int(end / step) + 1)] + [end]))
            levels = [VDD / 2 * (1 + math.sin(2 * math.pi * f * t)) for t in times]
            write(words[1], [times] + [levels] * (len(words) - 2))
        elif words[0] == "echo":
            print(" ".join(words[1:]), flush=True)
        elif words[0] == "quit":
            return 0
    return 0


if __name__ == "__main__":
    sys.exit(main())
