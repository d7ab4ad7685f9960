#!/usr/bin/env python3
"""Frequency error in the fallback against time."""

import argparse
import json
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORNER_ORDER = ("ss", "tt", "ff")
WINDOW_LIMIT_PCT = 0.39


def read_trace(path):
    """Settling time and (time_us, error_pct) rows of a trace that benches/logic.py wrote."""
    lines = Path(path).read_text().splitlines()
    if len(lines) < 3 or not lines[0].startswith("# settled_us ") or lines[1] != "time_us,error_pct":
        raise ValueError(f"{path}: not a fallback trace")
    settled = float(lines[0].split()[2])
    rows = []
    for number, line in enumerate(lines[2:], start=3):
        try:
            time_us, error = (float(value) for value in line.split(","))
        except ValueError:
            raise ValueError(f"{path}:{number}: cannot read {line!r}") from None
        rows.append((time_us, error))
    return settled, rows


def run_trace(params, ratio, folder):
    """Run the fallback from reset around one corner's parameters, and read its trace."""
    corner = json.loads(Path(params).read_text())["corner"]
    trace = Path(folder) / f"fll_{corner}_n{ratio}.csv"
    print(f"plot_fll: {corner}, N = {ratio}, from {params}", file=sys.stderr, flush=True)
    with open(Path(folder) / f"fll_{corner}_n{ratio}.log", "w") as log:
        subprocess.run([sys.executable, str(ROOT / "benches" / "logic.py"), "--fll", str(params),
                        "--ratio", str(ratio), "--trace", str(trace)], cwd=ROOT, check=True,
                       stdout=log, stderr=subprocess.STDOUT,
                       env={**os.environ, "SIGNOFF_DIR": str(Path(folder).resolve())})
    return corner, read_trace(trace)


def plot(traces, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    ratios = sorted({ratio for _, ratio in traces}, reverse=True)
    figure, axes = plt.subplots(1, len(ratios), figsize=(4.2 * len(ratios), 3.2), sharey=True,
                                squeeze=False, layout="constrained")
    for axis, ratio in zip(axes[0], ratios):
        for corner in sorted({corner for corner, other in traces if other == ratio},
                             key=lambda name: (CORNER_ORDER + (name,)).index(name)):
            settled, rows = traces[(corner, ratio)]
            line, = axis.plot([row[0] for row in rows], [row[1] for row in rows], linewidth=0.8,
                              label=corner)
            axis.axvline(settled, color=line.get_color(), linestyle=":", linewidth=0.8)
        for limit in (WINDOW_LIMIT_PCT, -WINDOW_LIMIT_PCT):
            axis.axhline(limit, color="red", linestyle="--", linewidth=0.8)
        axis.set_title(f"N = {ratio}")
        axis.set_xlabel("time after entry (us)")
        axis.set_ylim(-2, 2)
        axis.grid(alpha=0.3)
        axis.legend(fontsize=8)
    axes[0][0].set_ylabel("error over 256 cycles (%)")
    figure.savefig(path, dpi=100)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("params", nargs="+", help="params.json of a model bench run")
    parser.add_argument("-o", "--output", required=True, help="PNG to write")
    parser.add_argument("--folder", default="build/plot_fll", help="folder for the runs and traces")
    options = parser.parse_args(argv)
    folder = Path(options.folder)
    folder.mkdir(parents=True, exist_ok=True)

    # Run every corner at both ratios
    traces = {}
    for params in options.params:
        for ratio in (10, 8):
            corner, trace = run_trace(params, ratio, folder)
            traces[(corner, ratio)] = trace

    plot(traces, options.output)
    print(f"plot_fll: wrote {options.output}", file=sys.stderr)


if __name__ == "__main__":
    main()
