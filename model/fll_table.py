"""Fallback packet table from the model's corners"""
import argparse
import dataclasses
import json
import math
import re
import sys
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import loop  # noqa: E402
from model.parameters import CornerParameters  # noqa: E402
from model.plant import FLL_DIRECTIONS, fll_current  # noqa: E402

BANDS = 32
RATIOS = (10, 8)
PACKETS = range(1, 16)
GAIN_WINDOW = (0.3, 0.9)
PERIOD_S = 10e-9
WINDOW_CYCLES = 256


def read_corner(path):
    """CornerParameters from a params.json, with its fallback currents when it holds them.

    The parameters take the fll table as a field of their own once the pump's
    characterisation writes it. Until then it is kept as an attribute beside them.
    """
    fields = {field.name for field in dataclasses.fields(CornerParameters)}
    if "fll" in fields:
        return CornerParameters.from_json(path)
    data = json.loads(Path(path).read_text())
    table = data.pop("fll", {})
    params = CornerParameters(**data)
    params.fll = table
    return params


def corner_current(params, direction, vctrl, current_a=None):
    """Fallback current of a direction at vctrl, the given one or the corner's measured one."""
    if current_a is not None:
        return current_a
    current = fll_current(params, direction, vctrl)
    if current is None:
        raise ValueError(f"{params.corner}: no fallback current measured, and none given")
    if not (math.isfinite(current) and current > 0):
        raise ValueError(f"{params.corner}: fallback {direction} current {current!r} at "
                         f"{vctrl:g} V is not a positive number")
    return current


def packet_gain(params, band, ratio, vlock_v, current_a):
    """Counts of a 256-cycle window that one reference period of packet moves."""
    kvco = loop.ring_gain(params, band, vlock_v)
    step_v = current_a * PERIOD_S / (params.c1_f + params.c2_f)
    return kvco * step_v / (ratio * params.f_ref / WINDOW_CYCLES)


def band_gains(corners, band, ratio, current_a=None):
    """Gain of one period at every corner where the band locks, as (gain, corner, direction)."""
    gains = []
    for params in corners:
        vlock = dict(loop.lockable_bands(params, ratio)).get(band)
        if vlock is None:
            continue
        for direction in FLL_DIRECTIONS:
            current = corner_current(params, direction, vlock, current_a)
            gains.append((packet_gain(params, band, ratio, vlock, current), params.corner,
                          direction))
    return gains


def worst_distance(packet, gains, window=GAIN_WINDOW):
    """Largest distance of a window's gain from the window's geometric middle, in ln."""
    middle = math.sqrt(window[0] * window[1])
    return max(abs(math.log(packet * gain / middle)) for gain, _, _ in gains)


def longest_under(gains, ceiling):
    """Longest length whose largest gain stays at or under ceiling, or the shortest length."""
    fitting = [length for length in PACKETS if all(length * gain <= ceiling for gain, _, _ in gains)]
    return max(fitting) if fitting else min(PACKETS)


def choose(corners, current_a=None, window=GAIN_WINDOW):
    """Packet length per count of each band and ratio, and a row of figures for each.

    Each band takes the length whose worst gain per window over the corners
    lies nearest the window's geometric middle, the shorter on a tie, so the
    length keeps every gain inside the window whenever any length does. A band
    that locks at no corner takes the length of the nearest band that locks,
    the faster one on a tie.

    A band whose gains spread wider than the window takes the longest length
    that keeps its largest gain under the window's top instead. A gain near one
    answers a count that reads one off with a step of nearly a count and
    overshoots, while a low gain only settles more slowly.
    """
    table, rows = {}, []
    for ratio in RATIOS:
        lengths = {}
        for band in range(BANDS):
            gains = band_gains(corners, band, ratio, current_a)
            if not gains:
                continue
            packet = min(PACKETS, key=lambda length: (worst_distance(length, gains, window), length))
            inside = all(window[0] <= packet * gain <= window[1] for gain, _, _ in gains)
            if not inside:
                packet = longest_under(gains, window[1])
            lengths[band] = packet
            rows.append({"band": band, "ratio": ratio, "packet": packet, "gains": gains,
                         "inside": inside, "from_band": band})
        if not lengths:
            raise ValueError(f"no band locks at N = {ratio} at any corner")

        # Fill the bands that lock nowhere from their nearest neighbour
        for band in range(BANDS):
            if band not in lengths:
                nearest = min(lengths, key=lambda other: (abs(other - band), other))
                rows.append({"band": band, "ratio": ratio, "packet": lengths[nearest],
                             "gains": [], "inside": None, "from_band": nearest})
        table[ratio] = [next(row["packet"] for row in rows
                             if row["ratio"] == ratio and row["band"] == band)
                        for band in range(BANDS)]
    rows.sort(key=lambda row: (-row["ratio"], row["band"]))
    return table, rows


def render(table, corners, current_a=None):
    names = ", ".join(params.corner for params in corners)
    given = ("" if current_a is None
             else f", with a fallback current of {current_a * 1e6:g} uA given on the command line")
    lines = [f"// Generated by model/fll_table.py from the model's parameters at {names}{given}. "
             "Do not edit.",
             "function automatic logic [3:0] fll_packet(input logic [4:0] band, input logic five);"]
    for ratio, opening in ((10, "  if (five) begin"), (8, "  end else begin")):
        lines += [opening, "    case (band)"]
        lines += [f"      5'd{band}: fll_packet = 4'd{packet};"
                  for band, packet in enumerate(table[ratio])]
        lines += ["      default: fll_packet = 4'd1;", "    endcase"]
    lines += ["  end", "endfunction"]
    return "\n".join(lines) + "\n"


def read_fll_table(path):
    """Packet length of each band at N = 10 and 8 from the logic's table."""
    table = {10: {}, 8: {}}
    ratio = None
    for line in Path(path).read_text().splitlines():
        if re.search(r"\bif\s*\(\s*five\s*\)", line):
            ratio = 10
        elif re.search(r"\belse\b", line):
            ratio = 8
        match = re.search(r"5'd(\d+)\s*:\s*fll_packet\s*=\s*4'd(\d+)", line)
        if match:
            if ratio is None:
                raise ValueError(f"{path}: a band line before the five branch: {line!r}")
            band, packet = int(match.group(1)), int(match.group(2))
            if band in table[ratio] or not 1 <= packet <= 15:
                raise ValueError(f"{path}: band {band} twice or a length out of 1 to 15")
            table[ratio][band] = packet
    for ratio, lengths in table.items():
        if sorted(lengths) != list(range(BANDS)):
            raise ValueError(f"{path}: N = {ratio} must give every band 0 to 31 once")
    return {ratio: [lengths[band] for band in range(BANDS)] for ratio, lengths in table.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the fallback's packet table of the bands.")
    parser.add_argument("params", nargs="+", type=Path, help="params.json of a model run")
    parser.add_argument("--output", required=True, type=Path, help="table to write (.svh)")
    parser.add_argument("--fll-current", type=float, metavar="A",
                        help="fallback current in both directions, for parameters that hold none")
    arguments = parser.parse_args(argv)
    if arguments.fll_current is not None and not arguments.fll_current > 0:
        parser.error("--fll-current must be positive")

    # Read every corner
    corners = []
    for path in arguments.params:
        print(f"fll_table: reading {path}")
        corners.append(read_corner(path))
    if arguments.fll_current is not None:
        print(f"fll_table: fallback current {arguments.fll_current * 1e6:g} uA from the command line")

    # Choose and print
    table, rows = choose(corners, arguments.fll_current)
    print("N   band  packet  gain per window at each corner")
    for row in rows:
        if not row["gains"]:
            print(f"{row['ratio']:<2d}  {row['band']:4d}  {row['packet']:6d}  "
                  f"locks at no corner, from band {row['from_band']}")
            continue
        gains = ", ".join(f"{corner} {direction} {row['packet'] * gain:.2f}"
                          for gain, corner, direction in row["gains"])
        print(f"{row['ratio']:<2d}  {row['band']:4d}  {row['packet']:6d}  {gains}")
    outside = [row for row in rows if row["inside"] is False]
    for row in outside:
        gains = ", ".join(f"{corner} {direction} {row['packet'] * gain:.3f}"
                          for gain, corner, direction in row["gains"])
        print(f"fll_table: band {row['band']} at N = {row['ratio']} has no length that keeps "
              f"every gain within {GAIN_WINDOW[0]} to {GAIN_WINDOW[1]}: {gains}")
    print(f"fll_table: {len(outside)} bands outside the window")

    # Write the table
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    arguments.output.write_text(render(table, corners, arguments.fll_current))
    print(f"fll_table: wrote {arguments.output}")


if __name__ == "__main__":
    main()
