"""Waveform measurements for the PLL benches."""

import math
import re
from pathlib import Path

import numpy as np


# Input checks

def _series(name, values, minimum=2):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not numeric: {error}") from None
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size < minimum:
        raise ValueError(f"{name} has {array.size} values, needs at least {minimum}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} contains NaN or infinite values")
    return array


def _waveform(t, v, v_name="v"):
    t = _series("t", t)
    v = _series(v_name, v)
    if t.size != v.size:
        raise ValueError(f"t has {t.size} samples but {v_name} has {v.size}")
    if np.any(np.diff(t) < 0):
        raise ValueError("t is not monotonically increasing")
    if t[-1] <= t[0]:
        raise ValueError("t spans no time")
    return t, v


def _number(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise ValueError(f"{name} is not finite: {value!r}")
    return number


def _sorted_edges(name, edges, minimum=1):
    edges = _series(name, edges, minimum)
    if np.any(np.diff(edges) <= 0):
        raise ValueError(f"{name} are not strictly increasing")
    return edges


# Runs that stopped short

# ngspice's words for a run that ended before its stop time or failed. An
# interrupt is also what a "stop when" ends a run with, so a bench whose run
# ends early on purpose allows it and checks its own end condition instead.
_ABORT = re.compile(r"timestep too small|simulation\(s\) aborted|cannot recover|"
                    r"trouble with node|^\s*error\b|^\s*fatal", re.IGNORECASE)
_INTERRUPT = re.compile(r"simulation interrupted|interrupted", re.IGNORECASE)


def run_failures(log_text, interrupt_allowed=False):
    """Lines of an ngspice log that say that the run was aborted, interrupted or failed."""
    found = []
    for line in str(log_text).splitlines():
        if _ABORT.search(line) or (not interrupt_allowed and _INTERRUPT.search(line)):
            found.append(line.strip())
    return found


def check_run_log(log_text, what, interrupt_allowed=False):
    """Raise ValueError when an ngspice log holds an abort, an interrupt or an error line."""
    found = run_failures(log_text, interrupt_allowed)
    if found:
        raise ValueError(f"{what}: ngspice stopped short: '{found[0]}'")


def check_run_end(t, stop, what, tolerance=1e-12):
    """Raise ValueError when a run's data end before its stop time."""
    t = _series(f"{what} time", t, minimum=1)
    stop = _number("stop time", stop)
    if t[-1] < stop - abs(tolerance):
        raise ValueError(f"{what}: the data end at {t[-1]:.6g} s, before the run's stop at {stop:.6g} s")


# Files

def read_wrdata(path, single_scale=False):
    """Read an ngspice wrdata file into columns [time, vector1, vector2, ...].

    Without wr_singlescale ngspice writes a time column before every vector.
    Those columns must agree with the first one and are dropped.
    """
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"wrdata file not found: {path}")

    rows = []
    with path.open() as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields:
                continue
            try:
                row = [float(field) for field in fields]
            except ValueError:
                raise ValueError(f"{path}:{number}: cannot parse {line.strip()!r}") from None
            if rows and len(row) != len(rows[0]):
                raise ValueError(
                    f"{path}:{number}: {len(row)} columns, expected {len(rows[0])}")
            rows.append(row)
    if not rows:
        raise ValueError(f"{path}: no data rows")

    data = np.array(rows, dtype=float)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: NaN or infinite values")
    if data.shape[1] < 2:
        raise ValueError(f"{path}: {data.shape[1]} column, need time and a vector")
    if single_scale:
        return data

    if data.shape[1] % 2:
        raise ValueError(
            f"{path}: {data.shape[1]} columns, expected time/value pairs "
            "(was the file written with wr_singlescale?)")
    times = data[:, 0::2]
    scale = np.maximum(np.abs(times[:, :1]), 1e-300)
    if np.any(np.abs(times - times[:, :1]) > 1e-9 * scale):
        raise ValueError(f"{path}: time columns disagree")
    return np.column_stack([data[:, 0], data[:, 1::2]])


# Edges

def _crossings(t, v, level, rising):
    t, v = _waveform(t, v)
    level = _number("level", level)
    before, after = v[:-1], v[1:]
    if rising:
        index = np.nonzero((before < level) & (after >= level))[0]
    else:
        index = np.nonzero((before > level) & (after <= level))[0]
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def rising_edges(t, v, level):
    """Times where v rises through level, linearly interpolated (may be empty)."""
    return _crossings(t, v, level, rising=True)


def falling_edges(t, v, level):
    """Times where v falls through level, linearly interpolated (may be empty)."""
    return _crossings(t, v, level, rising=False)


def edge_offsets(ref_edges, fb_edges):
    """Pair each reference edge with its nearest feedback edge.

    Returns (ref_times, offsets), where offset = fb - ref is positive when
    fb lags. Reference edges more than half a reference period outside the
    span of the feedback edges have no partner and are dropped.
    """
    ref = _sorted_edges("ref_edges", ref_edges, 2)
    fb = _sorted_edges("fb_edges", fb_edges, 1)

    half_period = 0.5 * float(np.median(np.diff(ref)))
    keep = (ref >= fb[0] - half_period) & (ref <= fb[-1] + half_period)
    ref = ref[keep]
    if ref.size < 2:
        raise ValueError(f"only {ref.size} reference edges have a feedback edge, need 2")

    # Pick the nearer of the two neighbouring feedback edges
    padded = np.concatenate([[-np.inf], fb, [np.inf]])
    right = np.searchsorted(fb, ref) + 1
    left = right - 1
    take_left = (ref - padded[left]) <= (padded[right] - ref)
    nearest = np.where(take_left, padded[left], padded[right])
    return ref, nearest - ref


# Lock figures

def lock_decision(offsets, window=20, max_abs=50e-12, max_spread=20e-12):
    """1 when the last window offsets are all within +-max_abs and spread less than max_spread."""
    window = int(window)
    if window < 1:
        raise ValueError(f"window must be positive, got {window}")
    offsets = _series("offsets", offsets, window)
    max_abs = _number("max_abs", max_abs)
    max_spread = _number("max_spread", max_spread)
    tail = offsets[-window:]
    inside = bool(np.all(np.abs(tail) <= max_abs))
    tight = bool(np.ptp(tail) < max_spread)
    return 1 if inside and tight else 0


def settle_time(times, offsets, max_abs=50e-12, *, t_start, hold=20):
    """Time from t_start to the first reference edge after which every offset stays within +-max_abs.

    Edges before t_start are ignored. The settled stretch must hold at least
    hold offsets, otherwise the run is too short to tell and this raises.
    """
    times = _series("times", times, 1)
    offsets = _series("offsets", offsets, 1)
    if times.size != offsets.size:
        raise ValueError(f"{times.size} times but {offsets.size} offsets")
    if np.any(np.diff(times) <= 0):
        raise ValueError("times are not strictly increasing")
    t_start = _number("t_start", t_start)
    max_abs = _number("max_abs", max_abs)

    after = times >= t_start
    times, offsets = times[after], offsets[after]
    if times.size == 0:
        raise ValueError("no edges after t_start")

    outside = np.nonzero(np.abs(offsets) > max_abs)[0]
    first = outside[-1] + 1 if outside.size else 0
    settled = times.size - first
    if settled < hold:
        raise ValueError(
            f"offsets did not settle: only the last {settled} of {times.size} "
            f"edges lie within {max_abs:g} s, need {hold}")
    return float(times[first] - t_start)


def static_phase_error(offsets, window=20):
    """Mean of the last window offsets, positive when fb lags."""
    window = int(window)
    if window < 1:
        raise ValueError(f"window must be positive, got {window}")
    offsets = _series("offsets", offsets, window)
    return float(np.mean(offsets[-window:]))


# Spectrum

def _whole_bins(name, frequency, duration):
    cycles = frequency * duration
    bins = round(cycles)
    if bins < 1 or abs(cycles - bins) > 1e-6:
        raise ValueError(
            f"{name} x window = {cycles:.9g} cycles is not a whole number; "
            "choose the window as a whole number of its periods")
    return bins


def spur_dbc(t, v, t_start, t_stop, f_carrier, f_offset):
    """Larger sideband at f_carrier +- f_offset relative to the carrier, in dBc."""
    t, v = _waveform(t, v)
    t_start = _number("t_start", t_start)
    t_stop = _number("t_stop", t_stop)
    f_carrier = _number("f_carrier", f_carrier)
    f_offset = _number("f_offset", f_offset)
    if not t[0] <= t_start < t_stop <= t[-1]:
        raise ValueError(
            f"window [{t_start:g}, {t_stop:g}) is not inside the data [{t[0]:g}, {t[-1]:g}]")
    if not 0 < f_offset < f_carrier:
        raise ValueError("need 0 < f_offset < f_carrier")

    duration = t_stop - t_start
    carrier = _whole_bins("f_carrier", f_carrier, duration)
    offset = _whole_bins("f_offset", f_offset, duration)

    # Resample at a quarter of the median simulated step, so the resampling
    # adds little aliasing of its own, and at least 64 points a carrier cycle
    inside = (t >= t_start) & (t <= t_stop)
    steps = np.diff(t[inside])
    steps = steps[steps > 0]
    native = float(np.median(steps)) if steps.size else duration
    count = int(max(math.ceil(duration / (native / 4)), 64 * carrier, 4 * (carrier + offset)))
    count = min(count, 2 ** 22)
    grid = t_start + duration * np.arange(count) / count
    samples = np.interp(grid, t, v)
    samples = samples - samples.mean()

    power = np.abs(np.fft.rfft(samples)) ** 2
    if power[carrier] <= 0 or power[carrier] < np.max(power[1:]):
        raise ValueError("the carrier bin is not the strongest tone; the clock is not at f_carrier")
    sideband = max(power[carrier - offset], power[carrier + offset])
    if sideband <= 0:
        raise ValueError("sideband power is exactly zero; no spur level can be given")
    return float(10 * np.log10(sideband / power[carrier]))


# Power

def average_power(t, i_supply, vdd, t_start, t_stop, source_current_negative=True):
    """Mean power delivered by a supply over [t_start, t_stop], in watts.

    ngspice reports the current of a voltage source that delivers power as
    negative, so by default the current is negated before use.
    """
    t, current = _waveform(t, i_supply, "i_supply")
    t_start = _number("t_start", t_start)
    t_stop = _number("t_stop", t_stop)
    if not t[0] <= t_start < t_stop <= t[-1]:
        raise ValueError(
            f"window [{t_start:g}, {t_stop:g}] is not inside the data [{t[0]:g}, {t[-1]:g}]")

    if np.ndim(vdd) == 0:
        vdd = np.full(t.size, _number("vdd", vdd))
    vdd = _series("vdd", vdd)
    if vdd.size != t.size:
        raise ValueError(f"vdd has {vdd.size} samples but t has {t.size}")

    delivered = -current if source_current_negative else current
    power = vdd * delivered

    # Integrate the interpolant between the window edges
    interior = (t > t_start) & (t < t_stop)
    grid = np.concatenate([[t_start], t[interior], [t_stop]])
    values = np.interp(grid, t, power)
    mean = float(np.trapezoid(values, grid) / (t_stop - t_start))
    if mean <= 0:
        raise ValueError(
            f"mean delivered power is {mean:g} W; check source_current_negative")
    return mean
