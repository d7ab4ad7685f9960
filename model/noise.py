"""Closed-loop phase noise and jitter"""
import math

import numpy as np

from model import loop

KINDS = ("vco", "pump", "vctrl_voltage", "filter_resistor")
JITTER_POINTS = 4001


# Sources

def sources(params):
    """Offset grid and {name: (kind, psd)} from params.noise, checked."""
    noise = params.noise
    if not isinstance(noise, dict) or "frequency_hz" not in noise or "sources" not in noise:
        raise ValueError(f"{params.corner}: noise needs frequency_hz and sources")
    grid = np.asarray(noise["frequency_hz"], dtype=float)
    if grid.ndim != 1 or grid.size < 2 or not np.all(np.isfinite(grid)) \
            or grid[0] <= 0 or np.any(np.diff(grid) <= 0):
        raise ValueError(f"{params.corner}: noise frequency_hz must rise from above zero")
    if not isinstance(noise["sources"], dict) or not noise["sources"]:
        raise ValueError(f"{params.corner}: noise lists no sources")

    table = {}
    for name, source in noise["sources"].items():
        if name == "total_ps":
            raise ValueError(f"{params.corner}: a noise source cannot be named total_ps")
        kind = source.get("kind") if isinstance(source, dict) else None
        if kind not in KINDS:
            raise ValueError(f"{params.corner}: source {name} has kind {kind!r}, "
                             f"not one of {', '.join(KINDS)}")
        try:
            psd = np.asarray(source["psd"], dtype=float)
        except (KeyError, TypeError, ValueError):
            raise ValueError(f"{params.corner}: source {name} has no numeric psd") from None
        if psd.shape != grid.shape or not np.all(np.isfinite(psd)) or np.any(psd < 0) \
                or not np.any(psd > 0):
            raise ValueError(f"{params.corner}: source {name} needs one psd value per offset "
                             f"({grid.size}), none negative and not all zero")
        if not isinstance(source.get("about"), str) or not source["about"].strip():
            raise ValueError(f"{params.corner}: source {name} has no about line")
        table[name] = (kind, psd)
    return grid, table


def _resample(grid, psd, frequency, name):
    """PSD at the given offsets, straight between grid points on log-log axes."""
    if frequency.min() < grid[0] * (1 - 1e-9) or frequency.max() > grid[-1] * (1 + 1e-9):
        raise ValueError(f"source {name} is given from {grid[0]:g} to {grid[-1]:g} Hz, "
                         f"not over {frequency.min():g} to {frequency.max():g} Hz")
    position = np.log(np.clip(frequency, grid[0], grid[-1]))
    floor = np.min(psd[psd > 0])
    power_law = np.exp(np.interp(position, np.log(grid), np.log(np.maximum(psd, floor))))

    # Fall back to straight lines next to a zero, which has no logarithm
    index = np.clip(np.searchsorted(grid, np.exp(position)), 1, grid.size - 1)
    zero_side = (psd[index - 1] == 0) | (psd[index] == 0)
    straight = np.interp(position, np.log(grid), psd)
    return np.where(zero_side, straight, power_law)


# Transfers to the output phase

def transfers(params, band, ratio, vlock_v, frequency_hz):
    """|H|^2 from each kind of source to the output phase, closed loop.

    Each source reaches the ring's phase through its own continuous path,
    and the loop takes it out through the rejection of the discrete loop
    gain, the loop that the compare bench holds to the transistors.
    """
    frequency = np.asarray(frequency_hz, dtype=float)
    s = 2j * np.pi * frequency
    kvco = loop.ring_gain(params, band, vlock_v)
    r, c1, c2 = params.r_ohm, params.c1_f, params.c2_f

    rejection = loop.rejection(params, band, ratio, vlock_v, frequency)
    ring = 2 * np.pi * kvco / s
    divider = c1 / (c1 + c2 + s * r * c1 * c2)

    return {
        "vco": np.abs(rejection) ** 2,
        "pump": np.abs(loop.filter_impedance(params, s) * ring * rejection) ** 2,
        "vctrl_voltage": np.abs(ring * rejection) ** 2,
        "filter_resistor": np.abs(divider * ring * rejection) ** 2,
    }


def output_psd(params, band, ratio, vlock_v, frequency_hz):
    """One-sided S_phi (rad^2/Hz) of each source at the output, closed loop."""
    frequency = np.asarray(frequency_hz, dtype=float)
    if frequency.size == 0 or not np.all(np.isfinite(frequency)) or np.any(frequency <= 0):
        raise ValueError("offsets must be positive frequencies")
    grid, table = sources(params)
    gain = transfers(params, band, ratio, vlock_v, frequency)
    return {name: _resample(grid, psd, frequency, name) * gain[kind]
            for name, (kind, psd) in table.items()}


# Results

def phase_noise(params, band, ratio, vlock_v, frequency_hz):
    """L(f) in dBc/Hz of each source at the output, closed loop.

    Every level is an estimate from simulated sensitivities and device noise. The
    reference is taken as noiseless. Ring sources are given at the output
    frequency, as the ring runs there, and L = S_phi / 2.
    """
    spectra = output_psd(params, band, ratio, vlock_v, frequency_hz)

    # Give a zero point as -inf dBc/Hz
    with np.errstate(divide="ignore"):
        return {name: 10 * np.log10(psd / 2) for name, psd in spectra.items()}


def total(levels):
    """Power sum of levels in dBc/Hz."""
    with np.errstate(divide="ignore"):
        return 10 * np.log10(sum(10 ** (np.asarray(level) / 10) for level in levels))


def jitter(params, band, ratio, vlock_v, f_low=1e4, f_high=4e7):
    """Integrated rms jitter in ps at the output, total and by source.

    An estimate from simulated sensitivities and device noise, with the reference
    taken as noiseless.
    """
    if not (math.isfinite(f_low) and math.isfinite(f_high) and 0 < f_low < f_high):
        raise ValueError(f"jitter band {f_low!r} to {f_high!r} Hz is not a band")
    frequency = np.geomspace(f_low, f_high, JITTER_POINTS)
    to_seconds = 1 / (2 * np.pi * params.f_ref * loop.divide_ratio(ratio))

    # Integrate each source on a log grid
    variance = {name: float(np.trapezoid(psd, frequency))
                for name, psd in output_psd(params, band, ratio, vlock_v, frequency).items()}

    result = {"total_ps": math.sqrt(sum(variance.values())) * to_seconds * 1e12}
    result.update({name: math.sqrt(value) * to_seconds * 1e12
                   for name, value in variance.items()})
    return result
