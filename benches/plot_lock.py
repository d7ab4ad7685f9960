#!/usr/bin/env python3
"""Draw the lock transient of a loop run: plot_lock.py RUN_FOLDER OUTPUT.png"""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def main():
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    folder, output = Path(sys.argv[1]), Path(sys.argv[2])

    # Read the run's traces
    transient = np.loadtxt(folder / "lock_transient.csv", delimiter=",", skiprows=1, ndmin=2)
    phase = np.loadtxt(folder / "phase_error.csv", delimiter=",", skiprows=1, ndmin=2)
    if transient.shape[0] < 2 or phase.shape[0] < 2:
        raise SystemExit(f"plot_lock: too few samples in {folder}")
    print(f"plot_lock: {transient.shape[0]} control samples, {phase.shape[0]} edge offsets")

    # Draw control voltage over phase error
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.2), dpi=100)
    upper.plot(transient[:, 0] * 1e9, transient[:, 1], color="tab:blue", linewidth=0.8)
    upper.set_ylabel("vctrl (V)")
    upper.grid(alpha=0.3)
    lower.plot(phase[:, 0] * 1e9, phase[:, 1] * 1e12, "o-", color="tab:red", markersize=2,
               linewidth=0.8)
    lower.axhspan(-50, 50, color="tab:green", alpha=0.15, label="lock window")
    lower.set_ylabel("fb - ref (ps)")
    lower.set_xlabel("time (ns)")
    lower.grid(alpha=0.3)
    lower.legend(loc="lower right", fontsize=8)
    upper.set_title(f"Loop run at {folder.name}, schematic with the extracted divider", fontsize=9)
    figure.tight_layout()
    figure.savefig(output)
    print(f"plot_lock: wrote {output}")


if __name__ == "__main__":
    main()
