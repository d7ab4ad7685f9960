#!/usr/bin/env python3
"""Tuning curves of the ring bands."""

import argparse
import math
import re
import sys
from pathlib import Path

CODES = 32
CORNER_ORDER = ("ss", "tt", "ff")
TABLE_NAMES = {"ss": "ring_slow.csv", "tt": "ring_typical.csv", "ff": "ring_fast.csv"}
BAND_EDGES_GHZ = (0.75, 1.05)

BOTH_ENDS = re.compile(
    r"^vco (?P<corner>\w+): code\s+(?P<code>\d+)\s+(?P<f_low>\S+) GHz at (?P<v_low>\S+) V, "
    r"(?P<f_high>\S+) GHz at (?P<v_high>\S+) V\s*$")
BAND_LINE = re.compile(r"^vco \w+: code\b")


# Reading the bench's log

def parse_log(text, source="log"):
    """Points [code, vctrl_v, frequency_hz] of every band at both window ends, with the corner.

    Only the lines that give both ends are read. Every code from 0 to 31 must
    appear exactly once, at one corner and one pair of window ends.
    """
    corners, windows, points = set(), set(), {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not BAND_LINE.match(line) or " GHz at " not in line or "," not in line:
            continue
        match = BOTH_ENDS.match(line)
        if not match:
            raise ValueError(f"{source}:{number}: cannot parse {line!r}")
        try:
            code = int(match["code"])
            values = [float(match[name]) for name in ("v_low", "f_low", "v_high", "f_high")]
        except ValueError:
            raise ValueError(f"{source}:{number}: cannot parse {line!r}") from None
        v_low, f_low, v_high, f_high = values
        if not all(math.isfinite(value) and value > 0 for value in values) or v_low >= v_high:
            raise ValueError(f"{source}:{number}: values out of range in {line!r}")
        if code in points:
            raise ValueError(f"{source}:{number}: code {code} appears twice")
        corners.add(match["corner"])
        windows.add((v_low, v_high))
        points[code] = [[code, v_low, f_low * 1e9], [code, v_high, f_high * 1e9]]

    if sorted(points) != list(range(CODES)):
        missing = sorted(set(range(CODES)) - set(points))
        raise ValueError(f"{source}: codes {missing} have no line with both window ends")
    if len(corners) != 1 or len(windows) != 1:
        raise ValueError(f"{source}: lines from corners {sorted(corners)} and windows {sorted(windows)}")
    return corners.pop(), [row for code in range(CODES) for row in points[code]]


def read_runs(folders):
    """Corner and points of every vco bench log under the run folders, one run per corner."""
    runs = {}
    for folder in folders:
        folder = Path(folder)
        if not folder.is_dir():
            raise ValueError(f"{folder}: no such run folder")
        logs = sorted(path for path in folder.rglob("command.log") if path.parent.parent.name == "vco")
        if not logs:
            raise ValueError(f"{folder}: no vco bench log (spec/vco/CORNER/command.log)")
        for log in logs:
            corner, points = parse_log(log.read_text(), source=str(log))
            if corner in runs:
                raise ValueError(f"{log}: a second run at {corner}, after {runs[corner][0]}")
            runs[corner] = (folder, points)
    return runs


# Outputs

def ring_source(folder):
    """Whether the run's ring was the extracted layout or the schematic, from its cells.spice."""
    cells = sorted(Path(folder).rglob("cells.spice"))
    if not cells:
        raise ValueError(f"{folder}: no cells.spice to tell which ring the run used")
    text = cells[0].read_text()
    return "the ring extracted by Magic" if "ring, extracted by Magic" in text else "the schematic"


def write_table(path, corner, folder, points, label=""):
    lines = [f"# Ring points of the vco bench at {corner}, both window ends of every band, from "
             f"{ring_source(folder)}. Written by benches/plot_tuning.py from the bench's stderr in run {folder}"
             + (f" ({label})" if label else "") + ".",
             "code,vctrl_v,frequency_hz"]
    lines += [f"{code:d},{vctrl:.4g},{frequency:.6g}" for code, vctrl, frequency in points]
    Path(path).write_text("\n".join(lines) + "\n")


def plot(runs, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    corners = sorted(runs, key=lambda corner: (CORNER_ORDER + (corner,)).index(corner))
    figure, axes = plt.subplots(1, len(corners), figsize=(3.2 * len(corners), 3.2),
                                sharey=True, squeeze=False, layout="constrained")
    colours = plt.get_cmap("viridis")
    for axis, corner in zip(axes[0], corners):
        _, points = runs[corner]
        for code in range(CODES):
            rows = [row for row in points if row[0] == code]
            axis.plot([row[1] for row in rows], [row[2] / 1e9 for row in rows],
                      color=colours(code / (CODES - 1)), linewidth=0.8)
        for edge in BAND_EDGES_GHZ:
            axis.axhline(edge, color="red", linestyle="--", linewidth=0.8)
        axis.set_title(corner)
        axis.set_xlabel("vctrl (V)")
        axis.grid(alpha=0.3)
    axes[0][0].set_ylabel("frequency (GHz)")
    scale = plt.cm.ScalarMappable(cmap=colours, norm=plt.Normalize(0, CODES - 1))
    figure.colorbar(scale, ax=axes[0].tolist(), label="band")
    figure.savefig(path, dpi=100)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="+", help="run folders of the vco bench")
    parser.add_argument("-o", "--output", required=True, help="PNG to write")
    parser.add_argument("--tables", help="folder for ring_slow.csv, ring_typical.csv and ring_fast.csv")
    parser.add_argument("--label", default="", help="design named in the tables' comment line")
    options = parser.parse_args(argv)

    # Read every run
    runs = read_runs(options.runs)
    for corner, (folder, points) in sorted(runs.items()):
        frequencies = [row[2] for row in points]
        print(f"plot_tuning: {corner} from {folder}, {min(frequencies) / 1e9:.4f} to "
              f"{max(frequencies) / 1e9:.4f} GHz", file=sys.stderr)

    # Write the tables
    if options.tables:
        for corner, (folder, points) in runs.items():
            if corner not in TABLE_NAMES:
                raise ValueError(f"no table name for corner {corner}")
            path = Path(options.tables) / TABLE_NAMES[corner]
            write_table(path, corner, folder, points, options.label)
            print(f"plot_tuning: wrote {path}", file=sys.stderr)

    # Draw the curves
    plot(runs, options.output)
    print(f"plot_tuning: wrote {options.output}", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (ValueError, OSError) as error:
        print(f"plot_tuning failed: {error}", file=sys.stderr)
        sys.exit(1)
