"""Measurement code of the bias start-up bench."""

import numpy as np
import pytest

import bias

I_WORK = 20e-6
TAU = 20e-9
T_ON = 50e-9


# Synthetic currents

def start_current(final=I_WORK, tau=TAU, t_on=T_ON, stop=550e-9, step=0.5e-9, ripple=0.0):
    """First-order rise to final after t_on, with an optional point-to-point ripple."""
    t = np.arange(0, stop + step / 2, step)
    i = np.where(t < t_on, 0.0, final * (1 - np.exp(-(t - t_on) / tau)))
    i = i * (1 + ripple * (-1) ** np.arange(t.size))
    return t, i


# Known answers

def test_window_mean_of_a_ramp():
    t = np.linspace(0, 1e-6, 101)
    print("mean of a ramp over its second half")
    assert bias.window_mean(t, t * 1e-6 / 1e-6, 0.5e-6, 1e-6) == pytest.approx(0.75e-6, rel=1e-6)


def test_final_value_ignores_the_trap_ripple():
    t, i = start_current(ripple=0.01)
    assert bias.final_value(t, i) == pytest.approx(I_WORK, rel=1e-3)


def test_settle_time_of_a_first_order_rise():
    t, i = start_current(ripple=0.005)
    expected = TAU * np.log(100)
    settle = bias.settle_time(t, i, T_ON, I_WORK)
    print(f"settle {settle * 1e9:.1f} ns, expected {expected * 1e9:.1f} ns")
    assert settle == pytest.approx(expected, abs=3e-9)


def test_settle_time_doubles_with_the_time_constant():
    t, i = start_current(tau=2 * TAU, stop=800e-9)
    assert bias.settle_time(t, i, T_ON, I_WORK) == pytest.approx(2 * TAU * np.log(100), abs=3e-9)


def test_settle_time_counts_an_overshoot():
    t, i = start_current()
    bump = 0.3 * I_WORK * np.exp(-((t - 200e-9) / 10e-9) ** 2)
    assert bias.settle_time(t, i + bump, T_ON, I_WORK) > 150e-9


def test_enable_time_is_the_rising_edge():
    t = np.linspace(0, 100e-9, 1001)
    v = np.where(t > 40e-9, 1.8, 0.0)
    assert bias.enable_time(t, v, 1.8) == pytest.approx(40e-9, abs=0.2e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_start_ratio_takes_the_least(order):
    entries = [(("ramp", "vco"), 1.2e-6), (("enable", "vco"), 20e-6),
               (("ramp", "pump"), 19.8e-6), (("enable", "pump"), 20.1e-6)][::order]
    ratio, worst, ratios = bias.start_ratio(dict(entries), {"vco": 20e-6, "pump": 20e-6})
    assert ratio == pytest.approx(0.06) and worst == ("ramp", "vco")
    assert max(ratios.values()) == pytest.approx(1.005)


@pytest.mark.parametrize("order", [1, -1])
def test_start_ratio_uses_each_output_own_working_point(order):
    working = dict([("vco", 20e-6), ("pump", 10e-6)][::order])
    ratio, worst, _ = bias.start_ratio({("enable", "vco"): 20e-6, ("enable", "pump"): 19e-6}, working)
    assert ratio == pytest.approx(1.0) and worst == ("enable", "vco")


# Missing or garbled input

def test_current_still_moving_raises():
    t, i = start_current(tau=200e-9)
    with pytest.raises(ValueError):
        bias.final_value(t, i)


def test_dead_output_raises():
    t, i = start_current()
    with pytest.raises(ValueError):
        bias.final_value(t, np.zeros_like(i))


def test_never_settling_current_raises():
    t, i = start_current()
    wobble = 0.05 * I_WORK * np.sin(2 * np.pi * t / 40e-9)
    with pytest.raises(ValueError):
        bias.settle_time(t, i + wobble, T_ON, I_WORK)


def test_garbled_samples_raise():
    t, i = start_current()
    i = i.copy()
    i[300] = np.nan
    with pytest.raises(ValueError):
        bias.final_value(t, i)


def test_window_outside_the_trace_raises():
    t, i = start_current()
    with pytest.raises(ValueError):
        bias.window_mean(t, i, 500e-9, 700e-9)


def test_missing_working_point_raises():
    with pytest.raises(ValueError):
        bias.start_ratio({("ramp", "pump"): 20e-6}, {"vco": 20e-6})
    with pytest.raises(ValueError):
        bias.start_ratio({("ramp", "vco"): 20e-6}, {"vco": 0.0})
    with pytest.raises(ValueError):
        bias.start_ratio({}, {"vco": 20e-6})


def test_enable_that_never_rises_raises():
    t = np.linspace(0, 100e-9, 101)
    with pytest.raises(ValueError):
        bias.enable_time(t, np.zeros_like(t), 1.8)


def test_unparsed_wrdata_line_raises(tmp_path):
    path = tmp_path / "enable.txt"
    path.write_text("0 0 0 0\n1e-9 0.1 garbled 0\n")
    with pytest.raises(ValueError):
        bias.read_wrdata(path, single_scale=True)


def test_operating_point_off_the_working_point_raises():
    t, i = start_current()
    data = np.column_stack([t, np.where(t > T_ON, 1.8, 0), i, i])
    with pytest.raises(ValueError):
        bias.figures((20e-6, 20e-6, 1.79, 0.0), {"enable": data, "ramp": data}, 1.8)


# read_run

WORKING = "working -2.1e-05 -1.05e-05 0.65 0.0012"


def write_case(folder, case, stop):
    t = np.linspace(0, stop, 2001)
    current = np.full(t.size, I_WORK)
    np.savetxt(folder / f"{case}.txt", np.column_stack([t, np.full(t.size, 1.8), current, current / 2]))


def bias_log(*extra):
    return "\n".join([WORKING, "case enable done", *extra, "case ramp done", ""])


def test_read_run_passes_whole_cases(tmp_path):
    print("read_run: both cases reach their stop times")
    for case, stop in bias.stops().items():
        write_case(tmp_path, case, stop)
    working, traces = bias.read_run(bias_log(), tmp_path)
    assert working[0] == pytest.approx(-2.1e-05)
    assert sorted(traces) == sorted(bias.CASES)


def test_read_run_fails_an_aborted_log(tmp_path):
    print("read_run: the ramp's transient aborted")
    for case, stop in bias.stops().items():
        write_case(tmp_path, case, stop)
    for line in ("doAnalyses: TRAN:  Timestep too small; time = 3.2e-06, timestep = 1.25e-22",
                 "tran simulation(s) aborted"):
        with pytest.raises(ValueError, match="stopped short"):
            bias.read_run(bias_log(line), tmp_path)


def test_read_run_fails_a_short_data_file(tmp_path):
    print("read_run: the ramp's data end at 6 of 11 us")
    stops = bias.stops()
    write_case(tmp_path, "enable", stops["enable"])
    write_case(tmp_path, "ramp", 6e-6)
    with pytest.raises(ValueError, match="before the run's stop"):
        bias.read_run(bias_log(), tmp_path)


def test_read_run_fails_without_a_working_point(tmp_path):
    for case, stop in bias.stops().items():
        write_case(tmp_path, case, stop)
    with pytest.raises(RuntimeError, match="no working point"):
        bias.read_run("case enable done\ncase ramp done\n", tmp_path)
