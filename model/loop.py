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


def pump_directions(params, band, vlock_v):
    """Up and down pump currents of the band's trim code at its lock voltage."""
    up, down = params.pump_currents(band, vlock_v)
    for name, value in (("up", up), ("down", down)):
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"{params.corner}: {name} pump current {value!r} for band {band} "
                             f"is not a positive number")
    return up, down


def pump_current(params, band, vlock_v):
    """Mean of the up and down pump currents at the band's lock voltage."""
    return sum(pump_directions(params, band, vlock_v)) / 2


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


# Discrete loop

def filter_impedance(params, s):
    """Z(s) of R in series with C1, with C2 across both."""
    r, c1, c2 = params.r_ohm, params.c1_f, params.c2_f
    return (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * c1 * c2 / (c1 + c2)))


def _state(params, band, ratio, vlock_v, icp=None):
    """Continuous state matrix, kick column and read row of the loop between edges.

    The state is the C1 voltage, vctrl and the fb edge shift, as deviations
    from lock. Each edge puts a charge Icp * error on C2 as an impulse (the
    first-order term of the pump's pulse), and between edges the filter and
    ring run freely.
    """
    ratio = divide_ratio(ratio)
    r, c1, c2 = params.r_ohm, params.c1_f, params.c2_f
    kvco = ring_gain(params, band, vlock_v)
    if icp is None:
        icp = pump_current(params, band, vlock_v)
    a = np.array([
        [-1 / (r * c1), 1 / (r * c1), 0.0],
        [1 / (r * c2), -1 / (r * c2), 0.0],
        [0.0, -kvco / (ratio * params.f_ref), 0.0],
    ])
    return a, np.array([0.0, icp / c2, 0.0]), np.array([0.0, 0.0, 1.0])


def discrete_loop(params, band, ratio, vlock_v, icp=None):
    """State matrices of the loop from one reference edge to the next.

    The ring's phase is read one divider delay before the next edge. Returns
    (to_edge, to_reading, kick, read): the state moves by to_edge over a
    period and by to_reading from an edge to the reading, the kick column
    times the error is added at an edge, and the read row gives the shift.
    """
    a, kick, read = _state(params, band, ratio, vlock_v, icp)
    period = 1 / params.f_ref
    return expm(a * period), expm(a * (period - _delay(params))), kick, read


def continuous_gain(params, band, ratio, vlock_v, frequency_hz, icp=None):
    """The loop's forward path without sampling, f_ref times the kick's response.

    The discrete gain is the sum of its copies shifted by every multiple of
    f_ref, and far below f_ref the two agree.
    """
    a, kick, read = _state(params, band, ratio, vlock_v, icp)
    frequency = np.asarray(frequency_hz, dtype=float)
    s = 2j * np.pi * np.atleast_1d(frequency).ravel()
    gains = [-params.f_ref * (read @ np.linalg.solve(value * np.eye(3) - a, kick))
             * np.exp(-value * _delay(params)) for value in s]
    return np.reshape(np.array(gains), frequency.shape)


def rejection(params, band, ratio, vlock_v, frequency_hz):
    """Share of a continuous disturbance of the ring's phase left at the output.

    The loop answers a disturbance at f through its samples, so what it
    subtracts is the continuous forward path over 1 + G. This is 1 / (1 + G)
    far below f_ref, and it returns to 1 at multiples of f_ref, where G has
    poles. The aliases of noise at f + k f_ref are left out.
    """
    gain = open_loop(params, band, ratio, vlock_v, frequency_hz)
    return 1 - continuous_gain(params, band, ratio, vlock_v, frequency_hz) / (1 + gain)


def gain_at(params, band, ratio, vlock_v, z, icp=None):
    """Discrete loop gain G(z) from reference edge shift to fb edge shift.

    The shift read after an edge is read @ to_reading @ (z - to_edge)^-1 @ kick
    times the error, and the error is the shift less the reference's, so
    G = -read @ to_reading @ (z I - to_edge)^-1 @ kick and the error follows
    -1 / (1 + G) of the reference.
    """
    to_edge, to_reading, kick, read = discrete_loop(params, band, ratio, vlock_v, icp)
    z = np.asarray(z, dtype=complex)
    row = read @ to_reading
    gains = [-(row @ np.linalg.solve(value * np.eye(3) - to_edge, kick))
             for value in np.atleast_1d(z).ravel()]
    return np.reshape(np.array(gains), z.shape)


def open_loop(params, band, ratio, vlock_v, frequency_hz, icp=None):
    """G(e^{j 2 pi f T}), the discrete loop gain at a frequency."""
    frequency = np.asarray(frequency_hz, dtype=float)
    return gain_at(params, band, ratio, vlock_v, np.exp(2j * np.pi * frequency / params.f_ref), icp)


def open_loop_phase_deg(params, band, ratio, vlock_v, frequency_hz, icp=None):
    """Phase of G in degrees, unwrapped from the continuous loop's at low frequency.

    Z/s gives the continuous phase, and the angle of G over the continuous
    gain without delay is unwrapped on a log grid from 1 kHz, where it is
    nil.
    """
    frequency = np.asarray(frequency_hz, dtype=float)
    phases = []
    for value in np.atleast_1d(frequency).ravel():
        grid = np.geomspace(min(1e3, value), value, 400)
        s = 2j * np.pi * grid
        rational = filter_impedance(params, s) / s
        ratio_angle = np.unwrap(np.angle(open_loop(params, band, ratio, vlock_v, grid, icp)
                                         / rational))
        phases.append(np.angle(rational[-1]) + ratio_angle[-1])
    return np.reshape(np.degrees(np.array(phases)), frequency.shape)


def margin(params, band, ratio, vlock_v, icp=None):
    """Unity-gain frequency in Hz and phase margin in degrees of the discrete loop."""
    def log_gain(log_frequency):
        return math.log(abs(open_loop(params, band, ratio, vlock_v,
                                      math.exp(log_frequency), icp)))

    # Bracket the crossover below the PFD's Nyquist rate, where |G| falls monotonically
    low, high = math.log(1e3), math.log(params.f_ref / 2)
    if log_gain(high) >= 0:
        raise ValueError(f"{params.corner}: band {band} at N = {ratio} crosses over above "
                         f"f_ref / 2, where the sampled loop has no margin to speak of")
    if log_gain(low) <= 0:
        raise ValueError(f"{params.corner}: band {band} at N = {ratio} has no gain at 1 kHz")
    crossover = math.exp(brentq(log_gain, low, high, xtol=1e-12, rtol=1e-12))

    phase = float(open_loop_phase_deg(params, band, ratio, vlock_v, crossover, icp))
    return crossover, 180.0 + phase


def worst_margin(params):
    """Least phase margin over every lockable band and both ratios, and the bandwidth."""
    worst = None
    for ratio in RATIOS:
        bands = lockable_bands(params, ratio)
        if not bands:
            raise ValueError(f"{params.corner}: no measured band reaches "
                             f"{params.f_ref * ratio / 1e9:g} GHz")
        # In lock the PFD widens the weaker side's pulse, so either direction's current
        # can set the small-signal gain, and each is held to the margin
        for band, vlock in bands:
            for direction, icp in zip(("up", "down"), pump_directions(params, band, vlock)):
                _, phase_margin = margin(params, band, ratio, vlock, icp)
                if worst is None or phase_margin < worst["phase_margin_deg"]:
                    worst = {"phase_margin_deg": phase_margin, "band": band, "ratio": ratio,
                             "direction": direction, "vlock_v": vlock}

    # Take the bandwidth on the band that the search picks at 1.0 GHz
    band, vlock = searched_lock(params, OUTPUT_RATIO)
    crossover, _ = margin(params, band, OUTPUT_RATIO, vlock)
    worst["bandwidth_mhz"] = crossover / 1e6
    return worst


# Step response

def step_response(params, band, ratio, vlock_v, step_s, times_s):
    """fb - ref edge offset in seconds after the reference moves step_s later at time 0.

    The discrete loop is stepped edge by edge, since the PFD sees the error
    only at the reference edges, which is where the transistor bench
    measures it. The value at a time is that of the nearest reference edge,
    and zero before the step.
    """
    times = np.asarray(times_s, dtype=float)
    if times.size == 0 or not np.all(np.isfinite(times)) or not math.isfinite(step_s):
        raise ValueError("step_response needs finite times and a finite step")
    period = 1 / params.f_ref
    edges = np.rint(times / period).astype(int)
    count = int(edges.max()) + 1
    if count > MAX_STEPS:
        raise ValueError(f"step_response covers {count} reference edges, over {MAX_STEPS}")
    to_edge, to_reading, kick, read = discrete_loop(params, band, ratio, vlock_v)
    after_reading = to_edge @ np.linalg.inv(to_reading)

    # Step edge by edge
    errors = np.zeros(max(count, 0))
    state = np.zeros(3)
    shift = 0.0
    for edge in range(count):
        errors[edge] = shift - step_s
        state = to_reading @ (state + kick * errors[edge])
        shift = read @ state
        state = after_reading @ state

    response = np.zeros(times.shape)
    after = edges >= 0
    response[after] = errors[edges[after]]
    return response
