"""Counting code of the divider chain bench."""

from pathlib import Path

import numpy as np
import pytest

import divider

VDD = 1.8
STEP = 5e-12


# Synthetic waveforms

def square(t, period, delay, duty=0.5):
    phase = np.mod(t - delay, period) / period
    return np.where((t >= delay) & (phase < duty), VDD, 0.0)


def chain(frequency, divide, half_ratio=2, out_ratio=None, duty=0.5):
    """Input, divide-by-2 and fb waveforms with fixed delays through the chain."""
    out_ratio = out_ratio or 2 * divide
    t_in = 1 / frequency
    t = np.arange(0, divider.t_stop(frequency, divide), STEP)
    v_in = square(t, t_in, divider.T_DELAY)
    v_half = square(t, half_ratio * t_in, divider.T_DELAY + 0.13e-9)
    v_out = square(t, out_ratio * t_in, divider.T_DELAY + 0.41e-9, duty)
    return t, v_in, v_half, v_out


def errors(frequency, divide, waveforms):
    t, v_in, v_half, v_out = waveforms
    return divider.case_errors(t, v_in, v_half, v_out, VDD, frequency, divide,
                               divider.t_start(frequency, divide))


# Known answers

@pytest.mark.parametrize("frequency", divider.FREQUENCIES_HZ)
@pytest.mark.parametrize("divide", [4, 5])
def test_correct_chain_counts_exactly(frequency, divide):
    print(f"chain at {frequency / 1e9:g} GHz, divide by {divide}")
    assert errors(frequency, divide, chain(frequency, divide, duty=0.4)) == (0, 0)


def test_output_at_twice_the_rate_is_caught():
    assert errors(1e9, 5, chain(1e9, 5, out_ratio=5)) == (0, divider.COUNT_PERIODS)


def test_divide_by_four_in_five_mode_is_caught():
    half_error, out_error = errors(1e9, 5, chain(1e9, 5, out_ratio=8))
    assert half_error == 0 and out_error == 1


def test_undivided_first_stage_is_caught():
    half_error, out_error = errors(0.8e9, 4, chain(0.8e9, 4, half_ratio=1))
    assert half_error >= divider.COUNT_PERIODS * 4 and out_error == 0


def test_dead_output_counts_every_missing_edge():
    t, v_in, v_half, v_out = chain(1.6e9, 4)
    assert errors(1.6e9, 4, (t, v_in, v_half, np.zeros_like(t))) == (0, divider.COUNT_PERIODS)


def test_only_rising_edges_count():
    t = np.arange(0, 10e-9, STEP)
    v = np.where((t > 2e-9) & (t < 6e-9), VDD, 0.0)
    edges = divider.rising_edges(t, v, VDD / 2)
    assert divider.count_edges(edges, 1e-9, 4e-9) == 1
    assert divider.count_edges(edges, 4e-9, 9e-9) == 0


def test_window_keeps_half_a_period_from_the_edges():
    edges = np.array([1.0, 2.0, 3.0, 4.0])
    assert divider.window_start(edges, 1.0, 0.5) == pytest.approx(1.5)
    assert divider.window_start(np.array([]), 1.0, 0.5) == pytest.approx(0.5)


def test_case_names():
    names = [name for name, *_ in divider.cases()]
    assert len(names) == 8 and len(set(names)) == 8
    assert "1p6ghz_div5" in names and "0p8ghz_div4" in names and "1p05ghz_div4" in names


# Missing or garbled input

def test_missing_input_raises():
    t, v_in, v_half, v_out = chain(1e9, 5)
    with pytest.raises(ValueError):
        errors(1e9, 5, (t, np.zeros_like(t), v_half, v_out))


def test_input_at_the_wrong_frequency_raises():
    t, v_in, v_half, v_out = chain(1e9, 5)
    with pytest.raises(ValueError):
        errors(1e9, 5, (t, square(t, 2e-9, divider.T_DELAY), v_half, v_out))


def test_short_run_raises():
    t, v_in, v_half, v_out = chain(1e9, 5)
    keep = t < 0.6 * t[-1]
    with pytest.raises(ValueError):
        errors(1e9, 5, (t[keep], v_in[keep], v_half[keep], v_out[keep]))


def test_garbled_samples_raise():
    t, v_in, v_half, v_out = chain(1e9, 4)
    v_out = v_out.copy()
    v_out[100] = np.nan
    with pytest.raises(ValueError):
        errors(1e9, 4, (t, v_in, v_half, v_out))


def test_unparsed_wrdata_line_raises(tmp_path):
    path = tmp_path / "case0.txt"
    path.write_text("0 0 0 0\n1e-12 0.1 0.1 garbled\n")
    with pytest.raises(ValueError):
        divider.read_wrdata(path, single_scale=True)


# Ring-driven cases

def test_top_cases_cover_both_ratios():
    names = [name for name, *_ in divider.top_cases()]
    assert names == ["top_div4", "top_div5"]
    assert [divide for *_, divide in divider.top_cases()] == [4, 5]


@pytest.mark.parametrize("divide", [4, 5])
def test_ring_run_holds_the_window_at_the_floor(divide):
    frequency = divider.RING_FLOOR_HZ
    start = divider.RING_SETTLE + divider.output_period(frequency, divide)
    needed = start + (divider.COUNT_PERIODS + 1.5) * divider.output_period(frequency, divide)
    assert divider.ring_stop(divide) >= needed


@pytest.mark.parametrize("frequency", [1.1e9, 1.88e9])
def test_ring_frequency_of_a_clock(frequency):
    t = np.arange(0, 60e-9, 2e-12)
    v = square(t, 1 / frequency, 0.1e-9, duty=0.45)
    print(f"ring clock at {frequency / 1e9:g} GHz")
    assert divider.ring_frequency(t, v, VDD, 10e-9, 60e-9) == pytest.approx(frequency, rel=2e-3)


def test_ring_driven_case_counts_at_the_measured_frequency():
    frequency = 1.88e9
    t, v_in, v_half, v_out = chain(frequency, 5)
    measured = divider.ring_frequency(t, v_in, VDD, divider.T_DELAY, t[-1])
    start = divider.t_start(frequency, 5)
    assert divider.case_errors(t, v_in, v_half, v_out, VDD, measured, 5, start) == (0, 0)
    assert divider.case_errors(t, v_in, v_half, square(t, 5 / frequency, divider.T_DELAY), VDD,
                               measured, 5, start)[1] == divider.COUNT_PERIODS


def test_stopped_ring_raises():
    t = np.arange(0, 60e-9, 2e-12)
    with pytest.raises(ValueError):
        divider.ring_frequency(t, np.zeros_like(t), VDD, 10e-9, 60e-9)


def test_ring_that_skips_a_cycle_raises():
    t = np.arange(0, 60e-9, 2e-12)
    v = square(t, 0.5e-9, 0.1e-9)
    v[(t > 30e-9) & (t < 31e-9)] = 0.0
    with pytest.raises(ValueError):
        divider.ring_frequency(t, v, VDD, 10e-9, 60e-9)


# Load levels, sweep and the divider alone

def test_low_level_takes_the_highest_node_minimum():
    t = np.arange(0, 10e-9, STEP)
    loads = np.column_stack([np.full_like(t, 1.8), np.full_like(t, 1.8)])
    loads[(t > 3e-9) & (t < 4e-9), 0] = 0.30
    loads[(t > 5e-9) & (t < 6e-9), 1] = 0.42
    assert divider.low_level(t, loads, 2e-9, 8e-9) == pytest.approx(0.42)
    assert divider.low_level(t, loads[:, ::-1], 2e-9, 8e-9) == pytest.approx(0.42)
    assert divider.low_level(t, loads, 2e-9, 4.5e-9) == pytest.approx(1.8)


def test_low_level_needs_samples():
    t = np.arange(0, 1e-9, STEP)
    with pytest.raises(ValueError):
        divider.low_level(t, np.ones((t.size, 2)), 2e-9, 3e-9)


def test_highest_working_stops_at_the_first_miss():
    sweep = divider.cases(divider.SWEEP_HZ, divider.RATIOS[:1])
    results = {case: (0, 0) for case, *_ in sweep}
    results[sweep[3][0]] = (1, 0)
    results[sweep[5][0]] = (0, 0)
    assert divider.highest_working(results, sweep) == pytest.approx(divider.SWEEP_HZ[2])
    assert divider.highest_working(results, list(reversed(sweep))) == pytest.approx(divider.SWEEP_HZ[2])
    results[sweep[0][0]] = (0, 2)
    assert divider.highest_working(results, sweep) == 0


def test_neighbours_come_from_circuits(tmp_path):
    print("neighbours: the vco level with its bias, the drawn ring taken from the netlist")
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(".subckt steering_divider clk_p clk_n out vdd vss\n.ends\n"
                       ".subckt ring pff nff pb nb en_b band0 band1 band2 band3 band4 clk vdd vss\n.ends\n")
    lines = divider.neighbours(netlist).splitlines()
    assert all(line.startswith(".include") and line.endswith(".spice") for line in lines)
    names = [Path(line.split()[1]).stem for line in lines]
    assert names == ["bias", "ring_bias", "phase_splitter", "divider45", "clock_mux", "vco"]
    assert all(Path(line.split()[1]).is_file() for line in lines)


def test_neighbours_refuse_a_wrong_netlist(tmp_path):
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(".subckt divider45 clk five out vdd vss\n.ends\n")
    with pytest.raises(ValueError):
        divider.neighbours(netlist)
    print("neighbours: a netlist without the drawn ring is refused")
    netlist.write_text(".subckt steering_divider a b c d e\n.ends\n")
    with pytest.raises(ValueError, match="ring"):
        divider.neighbours(netlist)
    netlist.write_text(".subckt steering_divider a b c d e\n.ends\n.subckt ring a\n.ends\n.subckt vco a\n.ends\n")
    with pytest.raises(ValueError, match="vco"):
        divider.neighbours(netlist)


# follow_cases

def write_case(folder, index, stop, frequency=1e9, divide=4):
    t = np.arange(0, stop, STEP)
    t = np.append(t[t < stop], stop)
    _, v_in, v_half, v_out = chain(frequency, divide)
    waveform = [np.interp(t, np.arange(v_in.size) * STEP, v) for v in (v_in, v_half, v_out)]
    loads = np.zeros((t.size, len(divider.LOAD_NODES)))
    np.savetxt(folder / f"case{index}.txt", np.column_stack([t, *waveform, loads]))


def follow(folder, lines, stops):
    seen = []
    finished = divider.follow_cases([line + "\n" for line in lines], folder, "case", stops,
                                    lambda index, data: seen.append((index, data[-1, 0])))
    return finished, seen


def test_follow_cases_passes_whole_cases(tmp_path):
    print("follow_cases: two cases reach their stop times")
    stops = [divider.t_stop(1e9, 4)] * 2
    for index in range(2):
        write_case(tmp_path, index, stops[index])
    finished, seen = follow(tmp_path, ["Circuit: * Divider chain bench", "case 0 done", "case 1 done"], stops)
    assert finished == 2
    assert [index for index, _ in seen] == [0, 1]


def test_follow_cases_fails_an_aborted_log(tmp_path):
    print("follow_cases: ngspice aborted the second case")
    stops = [divider.t_stop(1e9, 4)] * 2
    for index in range(2):
        write_case(tmp_path, index, stops[index])
    for line in ("doAnalyses: TRAN:  Timestep too small; time = 8.1e-09, timestep = 1.25e-22",
                 "tran simulation(s) aborted"):
        with pytest.raises(ValueError, match="stopped short"):
            follow(tmp_path, ["case 0 done", line, "case 1 done"], stops)


def test_follow_cases_fails_a_short_data_file(tmp_path):
    print("follow_cases: the second case's data end half way")
    stops = [divider.t_stop(1e9, 4)] * 2
    write_case(tmp_path, 0, stops[0])
    write_case(tmp_path, 1, stops[1] / 2)
    with pytest.raises(ValueError, match="before the run's stop"):
        follow(tmp_path, ["case 0 done", "case 1 done"], stops)
