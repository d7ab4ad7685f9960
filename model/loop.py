"""Loop gain, margin and step response"""
import math

import numpy as np
from scipy.linalg import expm
from scipy.optimize import brentq

RATIOS = (10, 8)
OUTPUT_RATIO = 10
BAND_BITS = 5
MAX_STEPS = 1_000_000


# Inputs

def divide_ratio(ratio):
    if isinstance(ratio, bool) or not isinstance(ratio, (int, np.integer)) or ratio < 1:
        raise ValueError(f"divide ratio must be a positive integer, got {ratio!r}")
    return int(ratio)


def _window(params):
    try:
        low, high = (float(value) for value in params.window_v)
    except (TypeError, ValueError):
        raise ValueError(f"{params.corner}: window_v must be two voltages, got "
                         f"{params.window_v!r}") from None
    if not (math.isfinite(low) and math.isfinite(high) and 0 <= low < high):
        raise ValueError(f"{params.corner}: window_v {params.window_v!r} is not a window")
    return low, high


def _measured(params, band):
    if band not in params.ring.codes:
        raise KeyError(f"{params.corner}: band {band} is needed but has no measured "
                       f"points (measured: {params.ring.codes})")
    return band


def _frequency(params, band, vctrl):
    return params.ring.frequency(_measured(params, band), vctrl)


def ring_gain(params, band, vlock_v):
    """Kvco in Hz/V at the band and lock voltage, which must be positive."""
    kvco = params.ring.kvco(_measured(params, band), vlock_v)
    if not kvco > 0:
        raise ValueError(f"{params.corner}: band {band} has a gain of {kvco:g} Hz/V "
                         f"at {vlock_v:g} V, so the loop cannot lock there")
    return kvco


def pump_current(params, band):
    icp = params.icp(band)
    if not (isinstance(icp, (int, float)) and math.isfinite(icp) and icp > 0):
        raise ValueError(f"{params.corner}: pump current {icp!r} for band {band} "
                         f"is not a positive number")
    return float(icp)


def _delay(params):
    if not params.divider_delay_s < 1 / params.f_ref:
        raise ValueError(f"{params.corner}: divider delay {params.divider_delay_s:g} s "
                         f"is not under one reference period")
    return params.divider_delay_s


# Bands

def lock_voltage(params, band, target_hz):
    """Lowest control voltage in the window at which the band runs at target_hz, or None."""
    low, high = _window(params)
    voltages, _ = params.ring.curve(_measured(params, band))
    inside = voltages[(voltages > low) & (voltages < high)]
    grid = np.concatenate([[low], inside, [high]])
    error = np.array([_frequency(params, band, v) for v in grid]) - target_hz

    # Interpolate in the first segment that crosses the target
    for index in range(grid.size - 1):
        if error[index] == 0:
            return float(grid[index])
        if error[index] * error[index + 1] < 0:
            share = error[index] / (error[index] - error[index + 1])
            return float(grid[index] + share * (grid[index + 1] - grid[index]))
    if error[-1] == 0:
        return float(grid[-1])
    return None


def lockable_bands(params, ratio):
    """Measured bands whose window reaches f_ref * ratio, each with its lock voltage."""
    target = params.f_ref * divide_ratio(ratio)
    bands = []
    for band in params.ring.codes:
        vlock = lock_voltage(params, band, target)
        if vlock is not None:
            bands.append((band, vlock))
    return bands


def search_band(params, ratio):
    """Band that the logic's binary search picks, on the measured ring at vdd/2."""
    target = params.f_ref * divide_ratio(ratio)
    vmid = params.vdd / 2

    # Keep each bit from band4 down while the ring is still too fast
    code = 0
    for bit in reversed(range(BAND_BITS)):
        trial = code | (1 << bit)
        if _frequency(params, trial, vmid) > target:
            code = trial

    # Take the slower neighbour when it lands nearer the target
    if code < 2 ** BAND_BITS - 1:
        here = abs(_frequency(params, code, vmid) - target)
        slower = abs(_frequency(params, code + 1, vmid) - target)
        if slower < here:
            code += 1
    return code


def searched_lock(params, ratio):
    """The searched band and its lock voltage, failing when its window misses the target."""
    band = search_band(params, ratio)
    vlock = lock_voltage(params, band, params.f_ref * ratio)
    if vlock is None:
        raise ValueError(f"{params.corner}: searched band {band} cannot reach "
                         f"{params.f_ref * ratio / 1e9:g} GHz within the window")
    return band, vlock


# Open loop

def filter_impedance(params, s):
    """Z(s) of R in series with C1, with C2 across both."""
    r, c1, c2 = params.r_ohm, params.c1_f, params.c2_f
    return (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * c1 * c2 / (c1 + c2)))


def open_loop(params, band, ratio, vlock_v, frequency_hz):
    """Open-loop gain G(j 2 pi f) from reference phase to fb phase."""
    ratio = divide_ratio(ratio)
    s = 2j * np.pi * np.asarray(frequency_hz, dtype=float)
    kpd = pump_current(params, band) / (2 * np.pi)
    kvco = ring_gain(params, band, vlock_v)

    # The PFD samples the error once a reference period and its charge then stays on
    # the filter. That acts as a sample-and-hold, whose phase is a delay of half a
    # reference period, and the divider's edge delay adds to it.
    delay = np.exp(-s * (0.5 / params.f_ref + _delay(params)))

    return kpd * filter_impedance(params, s) * (2 * np.pi * kvco / s) / ratio * delay


def open_loop_phase_deg(params, band, ratio, vlock_v, frequency_hz):
    """Phase of G in degrees, unwrapped. Only Z/s and the delay turn it."""
    frequency = np.asarray(frequency_hz, dtype=float)
    s = 2j * np.pi * frequency
    rational = filter_impedance(params, s) / s
    delay = 2 * np.pi * frequency * (0.5 / params.f_ref + _delay(params))
    return np.degrees(np.angle(rational) - delay)


def margin(params, band, ratio, vlock_v):
    """Unity-gain frequency in Hz and phase margin in degrees."""
    def log_gain(log_frequency):
        return math.log(abs(open_loop(params, band, ratio, vlock_v, math.exp(log_frequency))))

    # Bracket the crossover below the PFD's Nyquist rate, where |G| falls monotonically
    low, high = math.log(1.0), math.log(params.f_ref / 2)
    if log_gain(high) >= 0:
        raise ValueError(f"{params.corner}: band {band} at N = {ratio} crosses over above "
                         f"f_ref / 2, where the sampled loop has no margin to speak of")
    if log_gain(low) <= 0:
        raise ValueError(f"{params.corner}: band {band} at N = {ratio} has no gain at 1 Hz")
    crossover = math.exp(brentq(log_gain, low, high, xtol=1e-12, rtol=1e-12))

    phase = float(open_loop_phase_deg(params, band, ratio, vlock_v, crossover))
    return crossover, 180.0 + phase


def worst_margin(params):
    """Least phase margin over every lockable band and both ratios, and the bandwidth."""
    worst = None
    for ratio in RATIOS:
        bands = lockable_bands(params, ratio)
        if not bands:
            raise ValueError(f"{params.corner}: no measured band reaches "
                             f"{params.f_ref * ratio / 1e9:g} GHz")
        for band, vlock in bands:
            _, phase_margin = margin(params, band, ratio, vlock)
            if worst is None or phase_margin < worst["phase_margin_deg"]:
                worst = {"phase_margin_deg": phase_margin, "band": band, "ratio": ratio}

    # Take the bandwidth on the band that the search picks at 1.0 GHz
    band, vlock = searched_lock(params, OUTPUT_RATIO)
    crossover, _ = margin(params, band, OUTPUT_RATIO, vlock)
    worst["bandwidth_mhz"] = crossover / 1e6
    return worst


# Step response

def step_response(params, band, ratio, vlock_v, step_s, times_s):
    """fb - ref edge offset in seconds after the reference moves step_s later at time 0.

    The loop is taken in discrete time, because the PFD sees the error only at the
    reference edges, which is where the transistor bench measures it. Each edge puts
    a charge Icp * error on C2 as an impulse (the first-order term of the pump's
    pulse), and between edges the filter and ring run freely. The ring's phase is
    read one divider delay before the edge. A continuous-time response sampled at
    the edges agrees within a few percent only while the crossover is below about a
    fiftieth of f_ref, and at a 5 MHz crossover it is off by over 20 % of the step
    in the first cycles. The value at a time is that of the nearest reference edge,
    and zero before the step.
    """
    ratio = divide_ratio(ratio)
    times = np.asarray(times_s, dtype=float)
    if times.size == 0 or not np.all(np.isfinite(times)) or not math.isfinite(step_s):
        raise ValueError("step_response needs finite times and a finite step")
    period = 1 / params.f_ref
    edges = np.rint(times / period).astype(int)
    count = int(edges.max()) + 1
    if count > MAX_STEPS:
        raise ValueError(f"step_response covers {count} reference edges, over {MAX_STEPS}")

    # Track C1 voltage, vctrl and fb edge shift as deviations from lock
    r, c1, c2 = params.r_ohm, params.c1_f, params.c2_f
    kvco = ring_gain(params, band, vlock_v)
    icp = pump_current(params, band)
    delay = _delay(params)
    a = np.array([
        [-1 / (r * c1), 1 / (r * c1), 0.0],
        [1 / (r * c2), -1 / (r * c2), 0.0],
        [0.0, -kvco / (ratio * params.f_ref), 0.0],
    ])
    to_reading = expm(a * (period - delay))
    to_edge = expm(a * delay)

    # Step edge by edge
    errors = np.zeros(max(count, 0))
    state = np.zeros(3)
    shift = 0.0
    for edge in range(count):
        errors[edge] = shift - step_s
        state[1] += icp * errors[edge] / c2
        state = to_reading @ state
        shift = state[2]
        state = to_edge @ state

    response = np.zeros(times.shape)
    after = edges >= 0
    response[after] = errors[edges[after]]
    return response
