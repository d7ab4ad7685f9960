# Tests of the waveform measurements

import numpy as np
import pytest
from scipy.special import jv

import measure

PS = 1e-12
NS = 1e-9
T_REF = 10 * NS


# Signal helpers

def uneven_grid(t_stop, step, seed=1):
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.5, 1.5, int(1.2 * t_stop / step))
    t = np.concatenate([[0.0], np.cumsum(steps)])
    return np.append(t[t < t_stop - 0.1 * step], t_stop)


def square_clock(phase):
    return 0.9 + 0.9 * np.tanh(6 * np.sin(phase))


def ref_and_fb(offsets):
    ref = 5 * NS + T_REF * np.arange(len(offsets))
    return ref, ref + np.asarray(offsets)


# read_wrdata

def test_read_wrdata_pairs(tmp_path):
    path = tmp_path / "pairs.txt"
    path.write_text(
        " 0.000000e+00  1.0e+00  0.000000e+00 -2.0e-03\n"
        " 1.000000e-09  1.5e+00  1.000000e-09 -2.5e-03\n"
        " 2.000000e-09  1.8e+00  2.000000e-09 -3.0e-03\n")
    data = measure.read_wrdata(path)
    assert data.shape == (3, 3)
    np.testing.assert_allclose(data[:, 0], [0, 1e-9, 2e-9])
    np.testing.assert_allclose(data[:, 2], [-2e-3, -2.5e-3, -3e-3])


def test_read_wrdata_single_scale(tmp_path):
    path = tmp_path / "single.txt"
    path.write_text("0 1 2\n1e-9 3 4\n")
    data = measure.read_wrdata(path, single_scale=True)
    np.testing.assert_array_equal(data, [[0, 1, 2], [1e-9, 3, 4]])


@pytest.mark.parametrize("text, single", [
    ("", False),
    ("\n\n", False),
    ("0 1 0 2\n1e-9 abc 1e-9 3\n", False),
    ("0 1 0 2\n1e-9 2 1e-9\n", False),
    ("0 1 2\n1e-9 2 3\n", False),
    ("0 1 0 2\n1e-9 2 2e-9 3\n", False),
    ("0 nan\n1e-9 1\n", True),
    ("0\n1e-9\n", True),
])
def test_read_wrdata_rejects_bad_files(tmp_path, text, single):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        measure.read_wrdata(path, single_scale=single)


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(ValueError):
        measure.read_wrdata(tmp_path / "absent.txt")


# Edges

def test_edges_are_interpolated():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    np.testing.assert_allclose(measure.rising_edges(t, v, 0.25), [0.25, 2.25])
    np.testing.assert_allclose(measure.falling_edges(t, v, 0.25), [1.75, 3.75])


def test_edges_of_clock_on_uneven_grid():
    t = uneven_grid(20 * NS, 5 * PS)
    v = square_clock(2 * np.pi * 1e9 * t - np.pi / 3)
    rising = measure.rising_edges(t, v, 0.9)
    falling = measure.falling_edges(t, v, 0.9)
    assert len(rising) == 20 and len(falling) == 20
    np.testing.assert_allclose(rising, (1 / 6 + np.arange(20)) * NS, atol=0.2 * PS)
    np.testing.assert_allclose(falling, (2 / 3 + np.arange(20)) * NS, atol=0.2 * PS)


def test_edges_of_flat_signal_are_empty():
    assert measure.rising_edges([0, 1, 2], [0, 0, 0], 0.9).size == 0


@pytest.mark.parametrize("t, v", [
    ([0.0], [1.0]),
    ([0, 1, 2], [0, 1]),
    ([0, 1, 2], [0, np.nan, 1]),
    ([0, 2, 1], [0, 1, 0]),
    ("abc", [0, 1, 0]),
])
def test_edges_reject_bad_input(t, v):
    with pytest.raises(ValueError):
        measure.rising_edges(t, v, 0.5)
    with pytest.raises(ValueError):
        measure.falling_edges(t, v, 0.5)


# Offsets

@pytest.mark.parametrize("lag", [30 * PS, -30 * PS])
def test_offset_sign_follows_fb(lag):
    ref, fb = ref_and_fb([lag] * 8)
    times, offsets = measure.edge_offsets(ref, fb)
    np.testing.assert_allclose(times, ref)
    np.testing.assert_allclose(offsets, lag, atol=1e-15)


def test_offsets_drop_unpaired_edges():
    ref = 5 * NS + T_REF * np.arange(10)
    fb = ref[3:7] + 40 * PS
    times, offsets = measure.edge_offsets(ref, fb)
    np.testing.assert_allclose(times, ref[3:7])
    np.testing.assert_allclose(offsets, 40 * PS, atol=1e-15)


def test_offsets_pick_nearest_fb():
    ref = np.array([0.0, 10.0, 20.0, 30.0]) * NS
    fb = np.array([-4.0, 3.0, 11.0, 18.0, 29.0]) * NS
    _, offsets = measure.edge_offsets(ref, fb)
    np.testing.assert_allclose(offsets, np.array([3.0, 1.0, -2.0, -1.0]) * NS)


@pytest.mark.parametrize("ref, fb", [
    ([5 * NS], [5 * NS]),
    ([0, 10 * NS, 20 * NS], [200 * NS]),
    ([0, 10 * NS], []),
    ([0, 10 * NS, 5 * NS], [0, 10 * NS]),
    ([0, np.inf], [0, 10 * NS]),
])
def test_offsets_reject_bad_input(ref, fb):
    with pytest.raises(ValueError):
        measure.edge_offsets(ref, fb)


# Lock figures

def test_lock_decision_locked():
    offsets = 10 * PS + 5 * PS * np.sin(np.arange(30))
    assert measure.lock_decision(offsets) == 1


@pytest.mark.parametrize("position", [-20, -1])
def test_lock_decision_single_excursion(position):
    offsets = np.full(30, 10 * PS)
    offsets[position] = 55 * PS
    assert measure.lock_decision(offsets, max_spread=100 * PS) == 0


def test_lock_decision_ignores_edges_before_window():
    offsets = np.full(30, 10 * PS)
    offsets[-21] = 500 * PS
    assert measure.lock_decision(offsets) == 1


@pytest.mark.parametrize("low, high", [(0, 25 * PS), (25 * PS, 0)])
def test_lock_decision_spread(low, high):
    offsets = np.full(20, 10 * PS)
    offsets[3] += low
    offsets[15] += high
    assert measure.lock_decision(offsets) == 0
    assert measure.lock_decision(offsets, max_spread=30 * PS) == 1


@pytest.mark.parametrize("offsets", [np.zeros(19), [0.0] * 19 + [np.nan], []])
def test_lock_decision_rejects_bad_input(offsets):
    with pytest.raises(ValueError):
        measure.lock_decision(offsets)


def test_settle_time_of_decay():
    count = 60
    times = 5 * NS + T_REF * np.arange(count)
    offsets = 400 * PS * np.exp(-np.arange(count) / 5.0) * (-1) ** np.arange(count)
    first_inside = int(np.ceil(5.0 * np.log(400 / 50)))
    expected = times[first_inside] - 2 * NS
    assert measure.settle_time(times, offsets, t_start=2 * NS) == pytest.approx(expected)


def test_settle_time_counts_late_excursion():
    times = T_REF * np.arange(50)
    offsets = np.zeros(50)
    offsets[5] = -80 * PS
    offsets[22] = 60 * PS
    assert measure.settle_time(times, offsets, t_start=0.0) == pytest.approx(times[23])


def test_settle_time_ignores_edges_before_start():
    times = T_REF * np.arange(50)
    offsets = np.zeros(50)
    offsets[:10] = 300 * PS
    result = measure.settle_time(times, offsets, t_start=times[3])
    assert result == pytest.approx(times[10] - times[3])


@pytest.mark.parametrize("offsets", [
    np.full(50, 80 * PS),
    np.concatenate([np.zeros(40), [80 * PS], np.zeros(9)]),
])
def test_settle_time_raises_when_unsettled(offsets):
    with pytest.raises(ValueError):
        measure.settle_time(T_REF * np.arange(50), offsets, t_start=0.0)


def test_settle_time_rejects_bad_input():
    with pytest.raises(ValueError):
        measure.settle_time(T_REF * np.arange(30), np.zeros(29), t_start=0.0)
    with pytest.raises(ValueError):
        measure.settle_time(T_REF * np.arange(30), np.zeros(30), t_start=1e-3)


def test_static_phase_error():
    offsets = np.concatenate([np.full(10, 300 * PS), np.full(20, -12 * PS)])
    offsets[-1] = -2 * PS
    expected = (19 * -12 + -2) / 20 * PS
    assert measure.static_phase_error(offsets) == pytest.approx(expected)
    with pytest.raises(ValueError):
        measure.static_phase_error(np.zeros(5))


# Spur

F_CARRIER = 1e9
F_OFFSET = 100e6
WINDOW = 30 * T_REF


@pytest.mark.parametrize("index", [0.02, 0.1])
def test_spur_of_phase_modulated_square_wave(index):
    t = uneven_grid(WINDOW + 2 * NS, 10 * PS)
    phase = 2 * np.pi * F_CARRIER * t + index * np.sin(2 * np.pi * F_OFFSET * t)
    v = square_clock(phase)
    expected = 20 * np.log10(jv(1, index) / jv(0, index))
    result = measure.spur_dbc(t, v, 1 * NS, 1 * NS + WINDOW, F_CARRIER, F_OFFSET)
    assert result == pytest.approx(expected, abs=0.5)


@pytest.mark.parametrize("upper, lower", [(0.01, 0.003), (0.003, 0.01)])
def test_spur_takes_larger_sideband(upper, lower):
    t = uneven_grid(WINDOW, 10 * PS)
    carrier = 2 * np.pi * F_CARRIER * t
    v = np.sin(carrier) + np.sin(3 * carrier) / 3 + np.sin(5 * carrier) / 5
    v += upper * np.sin(2 * np.pi * (F_CARRIER + F_OFFSET) * t)
    v += lower * np.sin(2 * np.pi * (F_CARRIER - F_OFFSET) * t)
    result = measure.spur_dbc(t, v, 0.0, WINDOW, F_CARRIER, F_OFFSET)
    assert result == pytest.approx(20 * np.log10(0.01), abs=0.1)


@pytest.mark.parametrize("t_start, t_stop, f_carrier", [
    (0.0, WINDOW + 0.5 * NS, F_CARRIER),
    (0.0, WINDOW, 1.03e9),
    (0.0, 2 * WINDOW, F_CARRIER),
    (5 * NS, 2 * NS, F_CARRIER),
])
def test_spur_rejects_bad_window(t_start, t_stop, f_carrier):
    t = uneven_grid(WINDOW + NS, 10 * PS)
    v = square_clock(2 * np.pi * F_CARRIER * t)
    with pytest.raises(ValueError):
        measure.spur_dbc(t, v, t_start, t_stop, f_carrier, F_OFFSET)


def test_spur_rejects_missing_carrier():
    t = uneven_grid(WINDOW, 10 * PS)
    v = square_clock(2 * np.pi * 0.5e9 * t)
    with pytest.raises(ValueError):
        measure.spur_dbc(t, v, 0.0, WINDOW, F_CARRIER, F_OFFSET)


# Power

def test_average_power_of_constant_current():
    t = uneven_grid(100 * NS, 50 * PS)
    current = np.full(t.size, -3.6e-3)
    power = measure.average_power(t, current, 1.8, 10 * NS, 90 * NS)
    assert power == pytest.approx(6.48e-3, rel=1e-9)
    power = measure.average_power(t, -current, 1.8, 10 * NS, 90 * NS,
                                  source_current_negative=False)
    assert power == pytest.approx(6.48e-3, rel=1e-9)


def test_average_power_on_uneven_grid():
    t = np.array([0.0, 1.0, 1.5, 4.0, 10.0]) * NS
    current = -np.array([0.0, 2.0, 2.0, 8.0, 2.0]) * 1e-3
    # Window [1, 7] ns holds 1.0 + 12.5 + 19.5 = 33 pC over 6 ns
    power = measure.average_power(t, current, 1.8, 1 * NS, 7 * NS)
    assert power == pytest.approx(1.8 * 33e-12 / 6e-9, rel=1e-9)


def test_average_power_rejects_wrong_sign():
    t = np.linspace(0, 10 * NS, 101)
    with pytest.raises(ValueError):
        measure.average_power(t, np.full(101, 3.6e-3), 1.8, 0.0, 10 * NS)


@pytest.mark.parametrize("current, t_start, t_stop", [
    (np.r_[np.full(100, -1e-3), np.nan], 0.0, 10 * NS),
    (np.full(100, -1e-3), 0.0, 10 * NS),
    (np.full(101, -1e-3), 0.0, 20 * NS),
    (np.full(101, -1e-3), 5 * NS, 5 * NS),
])
def test_average_power_rejects_bad_input(current, t_start, t_stop):
    t = np.linspace(0, 10 * NS, 101)
    with pytest.raises(ValueError):
        measure.average_power(t, current, 1.8, t_start, t_stop)


def test_average_power_with_supply_waveform():
    t = np.linspace(0, 10 * NS, 101)
    vdd = np.full(101, 1.8)
    power = measure.average_power(t, np.full(101, -3.6e-3), vdd, 0.0, 10 * NS)
    assert power == pytest.approx(6.48e-3, rel=1e-9)
    with pytest.raises(ValueError):
        measure.average_power(t, np.full(101, -3.6e-3), "high", 0.0, 10 * NS)
