#!/usr/bin/env python3
"""Model against transistors on a reference phase step."""
import argparse
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
# Import the model package before the benches, whose path would let model.py shadow it
from model import loop as model_loop  # noqa: E402
from model.parameters import CornerParameters  # noqa: E402
import environment  # noqa: E402
import loop  # noqa: E402
import measure  # noqa: E402

RATIO = 10
STEP = 1.2e-9
WINDOW_CYCLES = 40
TAIL_CYCLES = 10
EDGE = 60e-12
LOCK_TOLERANCE = 2e-3
DIVISION_TOLERANCE = 0.01


def log(text):
    print(text, file=sys.stderr, flush=True)


# Comparison

def _response(name, values, size=None):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not numeric") from None
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{name} must be a non-empty series, got shape {array.shape}")
    if size is not None and array.size != size:
        raise ValueError(f"{name} has {array.size} values, the times have {size}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} contains NaN or infinite values")
    return array


def step_error_pct(step_s, times_s, transistor_s, model_s):
    """Largest difference of two step responses over the window, in percent of the step.

    Both responses are sampled at times_s after the step, and times_s must start
    at the step itself, so that a response shifted by a reference cycle fails
    rather than being compared with its neighbour.
    """
    step = float(step_s)
    if not np.isfinite(step) or step == 0:
        raise ValueError(f"step must be a finite non-zero time, got {step_s!r}")
    times = _response("times", times_s)
    if np.any(np.diff(times) <= 0):
        raise ValueError("times are not strictly increasing")
    if abs(times[0]) > 1e-12:
        raise ValueError(f"the first sample is {times[0]:g} s after the step, not at it")
    transistor = _response("transistor response", transistor_s, times.size)
    model = _response("model response", model_s, times.size)
    return float(100 * np.max(np.abs(transistor - model)) / abs(step))


def worse_direction(up_pct, down_pct):
    """The larger of the two directions' errors."""
    values = []
    for name, value in (("up", up_pct), ("down", down_pct)):
        value = float(value)
        if not np.isfinite(value) or value < 0:
            raise ValueError(f"{name} error must be a finite non-negative share, got {value!r}")
        values.append(value)
    return max(values)


def superposed(response, steps, times):
    """A linear model's offsets (fb - ref) after several reference steps.

    response(step, times) gives the model's fb - ref offset after a step of
    the reference, positive when the reference moves later. steps holds
    (time, step) pairs on the same time base as times.
    """
    total = np.zeros(len(times))
    for start, step in steps:
        after = times >= start - 1e-12
        if np.any(after):
            total[after] += response(step, times[after] - start)
    return total


# Transistor run

def read_step_data(setup, path, data, stop, what):
    """Columns of a run of the core, failing on an abort in its log or data that end early."""
    columns, seconds = loop.simulate(setup, path, data)
    measure.check_run_log((setup.folder / f"{path.stem}.log").read_text(), what)
    measure.check_run_end(columns[:, 0], float(f"{stop:.6g}"), what, tolerance=1e-6 * stop)
    return columns, seconds


def reference_source(edges, vdd, period):
    """PWL source with a rising edge at each given time and a half-period high phase."""
    points = [(0.0, 0.0)]
    for edge in edges:
        fall = edge + period / 2
        points += [(edge, 0.0), (edge + EDGE, vdd), (fall, vdd), (fall + EDGE, 0.0)]
    text = " ".join(f"{time:.6e} {level:g}" for time, level in points)
    return f"pwl({text})"


def lock_voltage(setup, band):
    """Open-loop lock voltage of a band, by the loop bench's secant search."""
    at_vmid = loop.ring_frequency(setup, band, setup.vdd / 2)
    vlock, frequency, kvco = loop.search_voltage(setup, band, at_vmid)
    measure.check_run_log((setup.folder / "open_loop.log").read_text(), "compare open-loop trials")
    if abs(frequency / setup.target - 1) > LOCK_TOLERANCE:
        raise SystemExit(f"compare: band {band} reaches {frequency / 1e9:.4f} GHz at "
                         f"{vlock:.3f} V, not {setup.target / 1e9:.3f} GHz")
    return vlock, kvco


def step_run(setup, band, vlock, step=STEP, cycles=WINDOW_CYCLES):
    """One transient: the first step is the initial error, the second moves the reference back."""
    period = loop.T_REF

    # Find the divided clock's phase with the pump held
    path, data = loop.deck(setup, "phase", band, vlock, 45e-9, save=["v(xcore.fb)"])
    columns, _ = read_step_data(setup, path, data, 45e-9, "compare phase run")
    held = measure.rising_edges(columns[:, 0], columns[:, 1], setup.vdd / 2)
    held = held[held > 5e-9]
    if len(held) < 3:
        raise SystemExit("compare: the divider gave fewer than 3 edges in the phase run")

    # Check the division, since the divider's starting state follows the operating point's guess
    spacing = np.diff(held)
    if np.any(np.abs(spacing / period - 1) > DIVISION_TOLERANCE):
        raise SystemExit(f"compare: the held divider's edges come {spacing.min() * 1e9:.2f} to "
                         f"{spacing.max() * 1e9:.2f} ns apart, not one reference period")

    # Place the reference late by the step, then earlier by it after a window
    release = held[2] - 3e-9
    index = np.arange(-2, 2 * cycles + 1)
    edges = held[2] + step + index * period
    edges[index >= cycles] -= step
    source = reference_source(edges, setup.vdd, period)
    stop = edges[-1] + period / 2
    path, data = loop.deck(setup, "step", band, vlock, stop, ref=source, release=release,
                           save=["v(ref)", "v(xcore.fb)", "v(xcore.vctrl)"])
    columns, seconds = read_step_data(setup, path, data, stop, "compare step run")
    log(f"compare: step run of {stop * 1e9:.0f} ns took {seconds:.0f} s")
    t, ref, fb, vctrl = columns.T

    # Edge offsets from the release on
    half = setup.vdd / 2
    ref_edges = measure.rising_edges(t, ref, half)
    ref_edges = ref_edges[ref_edges > release]
    times, offsets = measure.edge_offsets(ref_edges, measure.rising_edges(t, fb, half))
    np.savetxt(setup.folder / "step_offsets.csv", np.column_stack([times, offsets]),
               delimiter=",", header="time_s,offset_s", comments="")
    np.savetxt(setup.folder / "step_vctrl.csv", np.column_stack([t[::20], vctrl[::20]]),
               delimiter=",", header="time_s,vctrl_v", comments="")
    return times, offsets, held[2]


def split_steps(times, step, cycles=WINDOW_CYCLES):
    """Step times and windows from the measured reference edges."""
    period = loop.T_REF
    if len(times) != 2 * cycles + 1:
        raise ValueError(f"{len(times)} reference edges have a feedback edge, "
                         f"expected {2 * cycles + 1}")
    gaps = np.diff(times)
    short = np.nonzero(np.abs(gaps - (period - step)) < 0.1 * step)[0]
    steady = np.abs(gaps - period) < 0.05 * step
    if short.size != 1 or short[0] != cycles - 1 or np.sum(steady) != gaps.size - 1:
        raise ValueError("the reference edges do not show one step back after the first window")
    return times[0], times[cycles]


def compare_responses(response, times, offsets, held_fb, step, cycles=WINDOW_CYCLES,
                      tail=TAIL_CYCLES):
    """Errors of each direction, with the lock's static offset taken from the run's tail.

    held_fb is the feedback edge, from the run with the pump held, that the
    first reference edge was placed after. The first step is the reference's
    distance from it, counted from the lock's static offset.
    """
    up_at, down_at = split_steps(times, step, cycles)
    placed = float(times[0] - held_fb)
    if not 0.5 * step < placed < 2 * step:
        raise ValueError(f"the first reference edge is {placed * 1e12:.0f} ps after the held "
                         f"feedback edge, not about the step of {step * 1e12:.0f} ps")

    # Fit the static offset twice, since the first step's size depends on it
    static = float(np.mean(offsets[-tail:]))
    for _ in range(2):
        steps = [(up_at, placed + static), (down_at, -step)]
        model = superposed(response, steps, times) + static
        static += float(np.mean(offsets[-tail:] - model[-tail:]))
    steps = [(up_at, placed + static), (down_at, -step)]
    model = superposed(response, steps, times) + static

    # Check that the model starts where the reference put the loop
    for at, size in steps:
        first = int(np.argmin(np.abs(times - at)))
        if abs(model[first] - static + size) > 0.1 * abs(size):
            raise ValueError(f"the model starts at {(model[first] - static) * 1e12:.0f} ps "
                             f"after a step of {size * 1e12:.0f} ps, expected the opposite of the step")

    up = slice(0, cycles)
    down = slice(cycles, None)
    up_pct = step_error_pct(steps[0][1], times[up] - up_at, offsets[up], model[up])
    down_pct = step_error_pct(step, times[down] - down_at, offsets[down], model[down])
    rows = np.column_stack([times, offsets, model])
    return {"step_error_pct": worse_direction(up_pct, down_pct),
            "step_error_up_pct": up_pct,
            "step_error_down_pct": down_pct,
            "step_ps": step * 1e12,
            "step_up_ps": steps[0][1] * 1e12,
            "static_offset_ps": static * 1e12}, rows


def run(params, header, netlist, folder, vdd, corner):
    """The phase step on the corner's transistor loop, against the model measured into params."""
    started = resource.getrusage(resource.RUSAGE_CHILDREN)
    setup = loop.Setup(corner, RATIO, header, netlist, Path(folder) / "step", vdd)
    band = int(model_loop.search_band(params, RATIO))
    log(f"compare: corner {corner}, band {band} from the model's search, folder {setup.folder}")

    # Preset the lock point and step the reference
    vlock, kvco = lock_voltage(setup, band)
    log(f"compare: lock voltage {vlock:.4f} V, Kvco {kvco / 1e6:.0f} MHz/V")
    times, offsets, held_fb = step_run(setup, band, vlock)
    finished = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (finished.ru_utime + finished.ru_stime) - (started.ru_utime + started.ru_stime)

    # Compare with the model at the same reference edges
    def response(step, after):
        return model_loop.step_response(params, band, RATIO, vlock, step, after)

    figures, rows = compare_responses(response, times, offsets, held_fb, STEP)
    np.savetxt(setup.folder / "step_compare.csv", rows, delimiter=",",
               header="time_s,transistor_offset_s,model_offset_s", comments="")
    figures.update({"step_band_code": band, "step_vlock_v": vlock,
                    "step_kvco_mhz_per_v": kvco / 1e6, "step_cpu_minutes": cpu / 60})
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--parameters", required=True,
                        help="corner parameters written by the model bench, as JSON")
    arguments = parser.parse_args()

    params = CornerParameters.from_json(arguments.parameters)
    header, netlist, folder, corner, vdd = environment.signoff_environment("compare")
    figures = run(params, header, netlist, folder, vdd, corner)
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
