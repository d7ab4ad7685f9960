"""Stand-in for ngspice in pipe mode."""
import math
import os
import sys
from pathlib import Path

VDD = 1.8


def frequency(code, vctrl):
    """The ring's known frequency at a band code and a starting vctrl."""
    return 1.05e9 * (1 + 0.3 * (vctrl - 0.9)) * (1 - 0.02 * code)


def main():

    # Pick a failure: error, short, nodata, exit or interrupted
    fault = os.environ.get("FAKE_NGSPICE_FAULT", "")
    starts = os.environ.get("FAKE_NGSPICE_STARTS")
    if starts:
        with open(starts, "a") as handle:
            handle.write(f"{os.getpid()}\n")
    deck = Path(sys.argv[-1])
    if not deck.is_file():
        print(f"Error: no deck {deck}", flush=True)
        return 1
    bits, vctrl, stop, step = [0] * 5, 0.0, 0.0, 0.0

    # Take a batch deck's pins, start and commands from the deck itself
    if "-b" in sys.argv:
        text = deck.read_text()
        for line in text.splitlines():
            words = line.split()
            if words and words[0].startswith("vband") and words[0].endswith("_source"):
                bits[int(words[0][5])] = float(words[-1]) > VDD / 2
            if words and words[0] == ".ic":
                vctrl = float(words[1].split("=")[1])
        commands = text.split(".control")[1].split(".endc")[0].splitlines()
    elif fault == "interrupted":
        print("Error: unknown subckt: xcore.xbias", flush=True)
        print("    Simulation interrupted due to error!", flush=True)
        sys.stdin.read()
        return 0
    else:
        print("open loop ready", flush=True)
        commands = sys.stdin

    for line in commands:
        words = line.split()
        if not words:
            continue
        if words[0] == "alter" and words[1].startswith("vband"):
            bits[int(words[1][5])] = float(words[-1]) > VDD / 2
        elif words[0] == "alter" and words[1] == "vstart_level":
            vctrl = float(words[-1])
        elif words[0] == "tran":
            step, stop = float(words[1]), float(words[2])
            if fault == "exit":
                return 1
        elif words[0] == "wrdata":
            if fault == "error":
                print("Error: no such vector", flush=True)
                continue
            if fault == "nodata":
                continue
            code = sum(bit << index for index, bit in enumerate(bits))
            f = frequency(code, vctrl)
            end = stop / 2 if fault == "short" else stop
            times = [index * step for index in range(int(end / step) + 1)] + [end]
            with open(words[1], "w") as handle:
                for t in sorted(set(times)):
                    level = VDD / 2 * (1 + math.sin(2 * math.pi * f * t))
                    handle.write(f"{t:.12e}" + f" {level:.9e}" * (len(words) - 2) + "\n")
        elif words[0] == "echo":
            print(" ".join(words[1:]), flush=True)
        elif words[0] == "quit":
            return 0
    return 0


if __name__ == "__main__":
    sys.exit(main())
