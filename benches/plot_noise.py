#!/usr/bin/env python3
"""Draw the model's phase noise by source: plot_noise.py RUN_FOLDER OUTPUT.png"""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import loop, noise  # noqa: E402
from model.parameters import CornerParameters  # noqa: E402

STYLES = {"vco": "-", "pump": "--", "vctrl_voltage": "-.", "filter_resistor": ":"}

# The ring's own devices against the bias and mirrors that set its current
PATHS = {
    "ring_thermal": "ring", "ring_flicker": "ring", "ring_headers_footers": "ring",
    "bias_generator": "bias", "ring_mirrors": "bias",
}
PATH_NAMES = {"ring": "ring's own devices", "bias": "bias and mirror path"}
PATH_COLOURS = {"ring": "tab:blue", "bias": "tab:orange"}


def params_path(run):
    """params.json in a run folder, or the file itself."""
    run = Path(run)
    path = run / "params.json" if run.is_dir() else run
    if not path.is_file():
        raise SystemExit(f"plot_noise: no parameters at {path}")
    return path


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        raise SystemExit(__doc__)
    path, output = params_path(argv[0]), Path(argv[1])
    run = path.parent.name if path.name == "params.json" else path.stem
    if "spec" in path.parts[:-1]:
        run = path.parts[path.parts.index("spec") - 1]

    # Read the run's parameters
    try:
        params = CornerParameters.from_json(path)
    except (ValueError, TypeError, KeyError) as error:
        raise SystemExit(f"plot_noise: cannot read {path}: {error}") from None
    grid, sources = noise.sources(params)
    print(f"plot_noise: {run}, corner {params.corner}, {len(sources)} sources")

    # Find the lock point at 1.0 GHz
    band, vlock = loop.searched_lock(params, loop.OUTPUT_RATIO)
    levels = noise.phase_noise(params, band, loop.OUTPUT_RATIO, vlock, grid)
    jitter = noise.jitter(params, band, loop.OUTPUT_RATIO, vlock)
    print(f"plot_noise: band {band} at {vlock:.3f} V, {jitter['total_ps']:.2f} ps rms")

    # Draw each source, coloured by the path it takes into the ring
    figure, axes = plt.subplots(figsize=(9, 4.5), dpi=100)
    shades = {"ring": iter(["#1f77b4", "#4a98c9", "#7fb5da"]),
              "bias": iter(["#ff7f0e", "#ffa54f", "#ffc78f"])}
    others = iter(["tab:green", "tab:red", "tab:purple", "tab:brown", "tab:pink", "tab:olive"])
    for name, level in levels.items():
        kind = sources[name][0]
        path = PATHS.get(name)
        colour = next(shades[path], PATH_COLOURS[path]) if path else next(others, "tab:gray")
        axes.semilogx(grid, level, STYLES[kind], color=colour, linewidth=1.0,
                      label=f"{name} ({jitter[name]:.2f} ps)")

    # Draw the sum of each path
    for path, title in PATH_NAMES.items():
        members = [name for name in levels if PATHS.get(name) == path]
        if members:
            rss = float(np.sqrt(sum(jitter[name] ** 2 for name in members)))
            axes.semilogx(grid, noise.total(levels[name] for name in members),
                          color=PATH_COLOURS[path], linewidth=2.2, alpha=0.6,
                          label=f"{title}, sum ({rss:.2f} ps)")
    axes.semilogx(grid, noise.total(levels.values()), color="black", linewidth=1.6,
                  label=f"total ({jitter['total_ps']:.2f} ps)")
    axes.axvspan(1e4, 4e7, color="tab:gray", alpha=0.08)
    finite = np.concatenate(list(levels.values()))
    finite = finite[np.isfinite(finite)]
    axes.set_ylim(max(np.min(finite), np.max(finite) - 120) - 5, np.max(finite) + 10)
    axes.set_xlabel("offset from 1.0 GHz (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=7, loc="center left", bbox_to_anchor=(1.02, 0.5),
                title="rms jitter, 10 kHz to 40 MHz", title_fontsize=7)
    axes.set_title(f"Model run {run}, corner {params.corner}, band {band} at {vlock:.3f} V\n"
                   "estimate from simulated sensitivities and device noise", fontsize=9)
    figure.tight_layout()
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output)
    plt.close(figure)
    print(f"plot_noise: wrote {output}")


if __name__ == "__main__":
    main()
