# Tests of the phase-noise model and its plot

import json
import math
from pathlib import Path

import numpy as np
import pytest

import plot_noise
from model import loop, noise
from model.parameters import CornerParameters

CASES = Path(__file__).resolve().parent / "cases"
GRID = np.geomspace(1e3, 1e9, 61)
KVCO = 200e6
ICP = 100e-6
R, C1, C2 = 10e3, 20e-12, 0.5e-12
N = 10


# Parameter helpers

def corner(sources, icp=ICP, grid=GRID):
    """One band locking 1.0 GHz at 0.9 V with 200 MHz/V, and the given noise sources."""
    noise_data = {"frequency_hz": list(grid), "sources": {
        name: {"kind": kind, "psd": list(np.broadcast_to(psd, np.shape(grid))),
               "about": "test source"}
        for name, (kind, psd) in sources.items()}}
    ring = [[0, 0.4, 0.9e9], [0, 1.4, 1.1e9]]
    return CornerParameters(
        corner="test", vdd=1.8, temp=27.0, window_v=(0.45, 1.35), ring=ring,
        icp_a=[icp] * 4, r_ohm=R, c1_f=C1, c2_f=C2, pfd_reset_s=300e-12,
        divider_delay_s=0.5e-9, trim_table=[0] * 32, noise=noise_data,
        pump={"vctrl_v": [0.0, 1.8], "up_a": [[icp] * 4] * 2, "down_a": [[icp] * 4] * 2})


def case(name):
    return CornerParameters.from_json(CASES / f"model_{name}.json")


# An open loop this weak (crossover near 100 Hz) leaves every source free running
# from 10 kHz up, to within 0.1 %.
OPEN = 1e-12


# Known answers

def test_white_ring_noise_integrates_to_closed_form():
    # Free running, sigma = sqrt(S0 (f_high - f_low)) / (2 pi f_out)
    level = 1e-14
    params = corner({"ring": ("vco", level)}, icp=OPEN)
    result = noise.jitter(params, 0, N, 0.9)
    expected = math.sqrt(level * (4e7 - 1e4)) / (2 * math.pi * 1e9) * 1e12
    print(f"white ring: {result['ring']:.4f} ps, closed form {expected:.4f} ps")
    assert result["ring"] == pytest.approx(expected, rel=2e-3)
    assert result["total_ps"] == pytest.approx(expected, rel=2e-3)


def test_falling_ring_noise_integrates_to_closed_form():
    # S = A / f^2 integrates to A (1/f_low - 1/f_high)
    a = 2e-10 * 1e12
    params = corner({"ring": ("vco", a / GRID ** 2)}, icp=OPEN)
    result = noise.jitter(params, 0, N, 0.9)
    expected = math.sqrt(a * (1 / 1e4 - 1 / 4e7)) / (2 * math.pi * 1e9) * 1e12
    assert result["ring"] == pytest.approx(expected, rel=2e-3)


def test_jitter_scales_with_output_frequency():
    params = corner({"ring": ("vco", 1e-14)}, icp=OPEN)
    ten = noise.jitter(params, 0, 10, 0.9)["ring"]
    eight = noise.jitter(params, 0, 8, 0.9)["ring"]
    assert eight / ten == pytest.approx(10 / 8, rel=1e-3)


def test_level_is_half_the_phase_spectrum():
    params = corner({"ring": ("vco", 2e-12)}, icp=OPEN)
    levels = noise.phase_noise(params, 0, N, 0.9, [1e5, 1e8])["ring"]
    np.testing.assert_allclose(levels, -120.0, atol=0.01)


def test_pump_noise_in_band():
    # Far below the crossover the loop turns pump current into output phase by 2 pi N / Icp.
    # The ripple between edges moves the mean phase from the sampled one by a share
    # that grows with the loop's gain at f_ref, so the loop here is a tenth as fast.
    current = 1e-22
    params = corner({"pump": ("pump", current)}, icp=ICP / 10)
    levels = noise.phase_noise(params, 0, N, 0.9, [1e3, 2e3])["pump"]
    expected = 10 * math.log10(current * (2 * math.pi * N / (ICP / 10)) ** 2 / 2)
    print(f"pump at 1 kHz: {levels[0]:.3f} dBc/Hz, expected {expected:.3f}")
    np.testing.assert_allclose(levels, expected, atol=0.03)


def test_ring_noise_suppressed_in_band_and_passed_above():
    params = corner({"ring": ("vco", 1e-10)}, icp=ICP / 10)
    frequency = np.array([1e4, 1e8, 1e9])
    levels = noise.phase_noise(params, 0, N, 0.9, frequency)["ring"]
    gain = np.abs(loop.open_loop(params, 0, N, 0.9, frequency[0]))
    free = 10 * math.log10(1e-10 / 2)
    assert levels[0] == pytest.approx(free - 20 * math.log10(gain), abs=0.02)
    assert levels[1] == pytest.approx(free, abs=0.01)
    assert levels[2] == pytest.approx(free, abs=0.01)


def test_discrete_gain_is_the_sum_of_shifted_continuous_ones():
    params = corner({"ring": ("vco", 1e-10)})
    frequency = np.array([1e5, 5e6, 3e7])
    shifts = np.arange(-4000, 4001) * 100e6
    for value in frequency:
        summed = np.sum(loop.continuous_gain(params, 0, N, 0.9, value + shifts))
        discrete = loop.open_loop(params, 0, N, 0.9, value)
        print(f"{value / 1e6:g} MHz: G {discrete:.5f}, sum of shifted copies {summed:.5f}")
        assert abs(summed - discrete) < 1e-4 * max(1.0, abs(discrete))


def test_rejection_far_below_and_at_the_reference():
    params = corner({"ring": ("vco", 1e-10)}, icp=ICP / 10)
    low = loop.rejection(params, 0, N, 0.9, 1e3)
    gain = loop.open_loop(params, 0, N, 0.9, 1e3)
    assert abs(low * (1 + gain) - 1) < 0.005
    np.testing.assert_allclose(np.abs(loop.rejection(params, 0, N, 0.9, [1e8, 2e8])), 1.0,
                               atol=1e-6)


def test_control_voltage_noise_open_loop():
    # Free running, S_phi = S_v (Kvco / f)^2
    level = 1e-16
    params = corner({"amplifier": ("vctrl_voltage", level)}, icp=OPEN)
    frequency = np.array([1e5, 1e7])
    levels = noise.phase_noise(params, 0, N, 0.9, frequency)["amplifier"]
    expected = 10 * np.log10(level * (KVCO / frequency) ** 2 / 2)
    np.testing.assert_allclose(levels, expected, atol=0.01)


def test_filter_resistor_through_divider():
    # vctrl = en C1 / (C1 + C2 + s R C1 C2), then the ring
    level = 2.5e-16
    params = corner({"resistor": ("filter_resistor", level)}, icp=OPEN)
    frequency = np.array([1e5, 3e7, 3e8])
    levels = noise.phase_noise(params, 0, N, 0.9, frequency)["resistor"]
    tp = R * C1 * C2 / (C1 + C2)
    divider = (C1 / (C1 + C2)) ** 2 / (1 + (2 * np.pi * frequency * tp) ** 2)
    expected = 10 * np.log10(level * divider * (KVCO / frequency) ** 2 / 2)
    np.testing.assert_allclose(levels, expected, atol=0.01)


def test_zero_points_interpolate_straight():
    # A source that is zero below 1 MHz and white above it
    psd = np.where(GRID < 1e6, 0.0, 1e-14)
    params = corner({"ring": ("vco", psd)}, icp=OPEN)
    below, above = GRID[GRID < 1e6][-1], GRID[GRID >= 1e6][0]
    middle = math.sqrt(below * above)
    levels = noise.phase_noise(params, 0, N, 0.9, [1e4, middle, 1e7])["ring"]
    share = math.log(middle / below) / math.log(above / below)
    assert levels[0] == -np.inf
    assert levels[1] == pytest.approx(10 * math.log10(share * 1e-14 / 2), abs=0.01)
    assert levels[2] == pytest.approx(10 * math.log10(1e-14 / 2), abs=0.01)


def test_total_is_root_sum_of_squares():
    params = corner({"ring": ("vco", 1e-13), "pump": ("pump", 1e-22),
                     "resistor": ("filter_resistor", 2.5e-16)})
    result = noise.jitter(params, 0, N, 0.9)
    parts = [result[name] for name in ("ring", "pump", "resistor")]
    assert result["total_ps"] == pytest.approx(math.sqrt(sum(p ** 2 for p in parts)), rel=1e-12)
    assert result["ring"] != result["pump"]


def test_total_level_is_power_sum():
    np.testing.assert_allclose(noise.total([np.array([-100.0]), np.array([-100.0])]),
                               -100 + 10 * math.log10(2), atol=1e-12)


def test_cases_give_jitter_by_source():
    for name in ("tt", "ss", "ff"):
        params = case(name)
        band, vlock = loop.searched_lock(params, 10)
        result = noise.jitter(params, band, 10, vlock)
        print(f"{name} test case: {result['total_ps']:.2f} ps")
        assert set(result) == {"total_ps", "ring", "bias", "pump", "amplifier",
                               "filter_resistor"}
        assert all(value > 0 for value in result.values())


# Missing or garbled noise

def garble(params, change):
    data = json.loads(json.dumps(params.noise))
    change(data)
    params.noise = data
    return params


@pytest.mark.parametrize("change", [
    lambda data: data.clear(),
    lambda data: data.pop("frequency_hz"),
    lambda data: data["sources"].clear(),
    lambda data: data["frequency_hz"].reverse(),
    lambda data: data["sources"]["ring"].update(kind="ring"),
    lambda data: data["sources"]["ring"].pop("psd"),
    lambda data: data["sources"]["ring"].update(psd=["x"] * 61),
    lambda data: data["sources"]["ring"].update(psd=[1e-14] * 60),
    lambda data: data["sources"]["ring"]["psd"].__setitem__(5, float("nan")),
    lambda data: data["sources"]["ring"]["psd"].__setitem__(5, -1e-14),
    lambda data: data["sources"]["ring"].update(psd=[0.0] * 61),
    lambda data: data["sources"].update(total_ps=data["sources"]["ring"]),
    lambda data: data["sources"]["ring"].pop("about"),
])
def test_garbled_noise_fails(change):
    params = garble(corner({"ring": ("vco", 1e-14)}), change)
    with pytest.raises(ValueError):
        noise.jitter(params, 0, N, 0.9)


def test_offsets_outside_grid_fail():
    params = corner({"ring": ("vco", 1e-14)}, grid=np.geomspace(1e5, 1e9, 41))
    with pytest.raises(ValueError, match="not over"):
        noise.jitter(params, 0, N, 0.9)
    with pytest.raises(ValueError):
        noise.jitter(params, 0, N, 0.9, f_low=4e7, f_high=1e4)
    with pytest.raises(ValueError):
        noise.phase_noise(params, 0, N, 0.9, [0.0, 1e6])


def test_missing_band_fails():
    with pytest.raises(KeyError, match="band 3"):
        noise.jitter(corner({"ring": ("vco", 1e-14)}), 3, N, 0.9)


# Plot

def test_plot_from_run_folder(tmp_path):
    folder = tmp_path / "tt"
    folder.mkdir()
    case("tt").to_json(folder / "params.json")
    output = tmp_path / "noise.png"
    plot_noise.main([str(folder), str(output)])
    assert output.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_plot_fails_on_missing_or_garbled_input(tmp_path):
    with pytest.raises(SystemExit):
        plot_noise.main([str(tmp_path), str(tmp_path / "noise.png")])
    (tmp_path / "params.json").write_text('{"corner": "tt"')
    with pytest.raises(SystemExit):
        plot_noise.main([str(tmp_path), str(tmp_path / "noise.png")])
    params = case("tt")
    params.noise = {"frequency_hz": [1e3, 1e9], "sources": {}}
    params.to_json(tmp_path / "params.json")
    with pytest.raises(ValueError):
        plot_noise.main([str(tmp_path), str(tmp_path / "noise.png")])
    assert not (tmp_path / "noise.png").exists()
