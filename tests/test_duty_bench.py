# Tests of the duty bench measurements

import numpy as np
import pytest

import duty

VDD = 1.8
NS = 1e-9
EDGE = 60e-12


# Signal helpers

def clock(frequency=1e9, duty_fraction=0.5, stop=30 * NS, delay=0.3 * NS, step=7e-12,
          high_drift=0.0):
    """Trapezoid clock on an uneven grid, rising at delay + k/frequency.

    high_drift adds to the high time in proportion to elapsed time, in
    seconds a second.
    """
    rng = np.random.default_rng(3)
    t = np.cumsum(rng.uniform(0.5, 1.5, int(1.2 * stop / step)) * step)
    t = np.concatenate([[0.0], t[t < stop]])
    period = 1 / frequency
    phase = (t - delay) % period
    cycle_start = t - phase
    high = duty_fraction * period + high_drift * cycle_start
    rise = np.clip(phase / EDGE, 0, 1)
    fall = np.clip((phase - high) / EDGE, 0, 1)
    v = VDD * (rise - fall)
    v[t < delay] = 0.0
    return t, v


# clock_figures

@pytest.mark.parametrize("fraction", [0.45, 0.55])
def test_duty_known_answer(fraction):
    t, v = clock(duty_fraction=fraction)
    value, frequency, cycles = duty.clock_figures(t, v, VDD, 2 * NS)
    print(f"clock_figures: {fraction:.0%} clock reads {value:.3f} % at {frequency / 1e9:.4f} GHz")
    assert value == pytest.approx(100 * fraction, abs=0.02)
    assert frequency == pytest.approx(1e9, rel=1e-4)
    assert cycles >= 27


def test_inverted_clock_reads_the_complement():
    t, v = clock(duty_fraction=0.3)
    assert duty.clock_figures(t, VDD - v, VDD, 2 * NS)[0] == pytest.approx(70.0, abs=0.02)
    assert duty.clock_figures(t, v, VDD, 2 * NS)[0] == pytest.approx(30.0, abs=0.02)


def test_frequency_known_answer():
    t, v = clock(frequency=1.25e9, duty_fraction=0.48)
    value, frequency, _ = duty.clock_figures(t, v, VDD, 2 * NS)
    assert frequency == pytest.approx(1.25e9, rel=1e-4)
    assert value == pytest.approx(48.0, abs=0.02)


def test_window_starts_at_the_first_rise_after_start():
    t, v = clock(duty_fraction=0.4)
    start = 5.5 * NS
    rises, falls = duty.whole_cycles(t, v, VDD, start)
    assert rises[0] == pytest.approx(6.3 * NS + EDGE / 2, abs=1e-12)
    assert np.all(falls > rises[0])


def test_duty_pct_of_known_edges():
    rises = np.array([0.0, 1.0, 2.0, 3.0]) * NS
    falls = np.array([0.4, 1.5, 2.6]) * NS
    assert duty.duty_pct(rises, falls) == pytest.approx(50.0)


def test_duty_pct_catches_swapped_edges():
    rises = np.array([0.0, 1.0, 2.0]) * NS
    with pytest.raises(ValueError, match="inside"):
        duty.duty_pct(rises, np.array([1.4, 0.6]) * NS)


# Missing or garbled waveforms

def test_too_few_cycles_raise():
    t, v = clock(stop=(duty.MIN_CYCLES + 2) * NS)
    with pytest.raises(ValueError, match="whole cycles"):
        duty.clock_figures(t, v, VDD, 2 * NS)


def test_half_swing_raises():
    t, v = clock()
    with pytest.raises(ValueError, match="full swing"):
        duty.clock_figures(t, 0.45 + 0.5 * v, VDD, 2 * NS)


def test_static_output_raises():
    t, _ = clock()
    with pytest.raises(ValueError, match="full swing"):
        duty.clock_figures(t, np.zeros_like(t), VDD, 2 * NS)


@pytest.mark.parametrize("level, start", [(VDD, 11.0), (0.0, 10.5)])
def test_runt_pulse_raises(level, start):
    t, v = clock()
    glitch = (t > start * NS) & (t < (start + 0.1) * NS)
    v = np.where(glitch, level, v)
    with pytest.raises(ValueError, match="runt"):
        duty.clock_figures(t, v, VDD, 2 * NS)


def test_missing_pulse_raises():
    t, v = clock()
    v = np.where((t > 12 * NS) & (t < 13.2 * NS), 0.0, v)
    with pytest.raises(ValueError, match="runt or a missing edge"):
        duty.clock_figures(t, v, VDD, 2 * NS)


@pytest.mark.parametrize("target, cycles", [(1e9, 10), (0.8e9, 8)])
def test_duty_window_is_one_reference_period(target, cycles):
    assert duty.run_cycles(target) == cycles


def test_drifting_duty_raises():
    t, v = clock(duty_fraction=0.45, high_drift=0.004)
    with pytest.raises(ValueError, match="not settled"):
        duty.clock_figures(t, v, VDD, 2 * NS)


def test_drifting_period_raises():
    t = np.linspace(0, 30 * NS, 20001)
    phase = 1e9 * t + 0.05e16 * t ** 2
    v = np.where(phase % 1.0 < 0.5, VDD, 0.0)
    with pytest.raises(ValueError, match="not settled"):
        duty.clock_figures(t, v, VDD, 2 * NS)


@pytest.mark.parametrize("garble", ["nan", "short", "backwards", "text"])
def test_garbled_waveform_raises(garble):
    t, v = clock()
    if garble == "nan":
        v[500] = np.nan
    elif garble == "short":
        v = v[:-1]
    elif garble == "backwards":
        t = t[::-1]
    else:
        v = ["high"] * t.size
    with pytest.raises(ValueError):
        duty.clock_figures(t, v, VDD, 2 * NS)


# Search records

SEARCH = """\
Circuit: * duty bench
trial code 16 vctrl 0.9 freq 8.89799E+08 step 1.53846E-11
trial code 8 vctrl 0.9 freq 1.14447E+09 step 1.53846E-11
trial code 12 vctrl 0.9 freq 1.00843E+09 step 1.74683E-11
trial code 14 vctrl 0.9 freq 9.56436E+08 step 1.98223E-11
trial code 13 vctrl 0.9 freq 9.81238E+08 step 1.98223E-11
trial code 12 vctrl 0.8 freq 9.83261E+08 step 1.81818E-11
trial code 12 vctrl 0.866506 freq 1.00017E+09 step 1.81818E-11
lock code 12 vctrl 0.866506 freq 1000170000
"""


def test_read_search_known_answer():
    trials, lock = duty.read_search(SEARCH)
    print(f"read_search: {len(trials)} trials, lock {lock}")
    assert len(trials) == 7
    assert trials[1] == (8, 0.9, pytest.approx(1.14447e9), pytest.approx(1.53846e-11))
    assert lock == (12, pytest.approx(0.866506), pytest.approx(1.00017e9))


def test_read_search_takes_codes_in_exponent_form():
    text = "trial code 1.200000e+01 vctrl 0.9 freq 1e9 step 2e-11\nlock code 1.2e+01 vctrl 0.9 freq 1e9\n"
    trials, lock = duty.read_search(text)
    assert trials[0][0] == 12 and lock[0] == 12


# Bracketing search of the nominal tt run, schematic
BRACKETED = """\
trial code 16 vctrl 0.9 freq 8.9798E+08 step 1.53846E-11
trial code 13 vctrl 0.9 freq 9.81897E+08 step 1.53846E-11
trial code 12 vctrl 0.9 freq 1.0089E+09 step 1.53846E-11
trial code 12 vctrl 0.864714 freq 1.00073E+09 step 1E-11
lock code 12 vctrl 0.864714 freq 1.00073E+09
"""


@pytest.mark.parametrize("text", [SEARCH, BRACKETED])
def test_band_from_trials_known_answer(text):
    trials, _ = duty.read_search(text)
    assert duty.band_from_trials(trials, 0.9) == 12


def test_recorded_search_follows_band_search():
    trials, _ = duty.read_search(BRACKETED)
    at_vmid = {code: frequency for code, vctrl, frequency, _ in trials if vctrl == 0.9}
    band, tried = duty.band_search(at_vmid.__getitem__)
    print(f"band_search: tried {tried}, band {band}")
    assert tried == [code for code, vctrl, *_ in trials if vctrl == 0.9]
    assert band == 12


@pytest.mark.parametrize("slower, expected", [(0.992e9, 13), (0.980e9, 12)])
def test_band_from_trials_takes_the_nearer_neighbour(slower, expected):
    # Code 12 runs 1.2 % fast, so its slower neighbour wins only when nearer
    trials = [(16, 0.9, 0.89e9), (13, 0.9, slower), (12, 0.9, 1.012e9)]
    assert duty.band_from_trials(trials, 0.9) == expected


def test_band_from_trials_keeps_code_on_a_tie():
    trials = [(16, 0.9, 0.89e9), (13, 0.9, 0.99e9), (12, 0.9, 1.01e9)]
    assert duty.band_from_trials(trials, 0.9) == 12


def test_band_from_trials_ignores_other_voltages():
    trials = [(16, 0.9, 0.89e9), (13, 0.9, 0.98e9), (12, 0.9, 1.012e9), (13, 1.1, 1.0e9)]
    assert duty.band_from_trials(trials, 0.9) == 12


def test_band_from_trials_skips_a_voltage_trial_near_vmid():
    # ss sample 11: the voltage trial of band 4 landed 56 uV above vmid and ran fast
    text = """\
trial code 16 vctrl 0.855 freq 6.70124E+08 step 1.53846E-11
trial code 8 vctrl 0.855 freq 8.58917E+08 step 1.53846E-11
trial code 4 vctrl 0.855 freq 9.99986E+08 step 1.53846E-11
trial code 2 vctrl 0.855 freq 1.08222E+09 step 1.53846E-11
trial code 3 vctrl 0.855 freq 1.0334E+09 step 1.76005E-11
trial code 4 vctrl 0.855056 freq 1.0003E+09 step 1E-11
lock code 4 vctrl 0.855056 freq 1000300000
"""
    trials, _ = duty.read_search(text)
    assert duty.band_from_trials(trials, 0.855) == 4


@pytest.mark.parametrize("trials, missing", [
    ([(16, 0.9, 0.89e9), (8, 0.9, 1.14e9), (12, 0.9, 1.012e9), (14, 0.9, 0.95e9)], 13),
    ([(16, 0.9, 0.89e9), (12, 0.9, 1.012e9)], 13),
    ([(16, 0.9, 0.89e9), (4, 0.9, 0.95e9), (1, 0.9, 0.97e9)], 0),
])
def test_band_from_trials_with_a_missing_neighbour_raises(trials, missing):
    with pytest.raises(ValueError, match=f"no trial of code {missing} "):
        duty.band_from_trials(trials, 0.9)


def test_band_from_trials_at_the_ends():
    assert duty.band_from_trials([(16, 0.9, 0.8e9), (0, 0.9, 0.95e9)], 0.9) == 0
    assert duty.band_from_trials([(16, 0.9, 1.1e9), (31, 0.9, 1.02e9)], 0.9) == 31


@pytest.mark.parametrize("trials", [
    [(16, 0.9, 0.89e9), (13, 0.9, 0.99e9), (12, 0.9, 0.985e9)],
    [(16, 0.9, 0.89e9), (13, 0.9, 1.01e9), (12, 0.9, 1.01e9)],
    [(16, 0.9, 0.89e9), (13, 0.9, 0.98e9), (12, 0.9, 1.01e9), (20, 0.9, 0.95e9)],
])
def test_band_from_trials_out_of_order_raises(trials):
    with pytest.raises(ValueError, match="not slower than code"):
        duty.band_from_trials(trials, 0.9)


# Band search

def logic_band(frequency, target):
    """The logic's search: keep a bit while the ring is too fast, then try the slower neighbour."""
    code = 0
    for bit in (16, 8, 4, 2, 1):
        if frequency(code | bit) > target:
            code |= bit
    if code == duty.CODES - 1:
        return code
    if abs(frequency(code + 1) - target) < abs(frequency(code) - target):
        return code + 1
    return code


def period_bank(periods):
    frequencies = 1 / np.asarray(periods, dtype=float)
    assert np.all(np.diff(frequencies) < 0)
    return lambda code: float(frequencies[code])


def banks():
    codes = np.arange(duty.CODES)
    yield "tt line", period_bank(0.873e-9 + (codes - 8) * (1.114e-9 - 0.873e-9) / 8)
    yield "geometric", period_bank(0.75e-9 * 1.03 ** codes)
    yield "steep", period_bank(0.6e-9 * 1.06 ** codes)
    yield "bowed", period_bank(0.78e-9 + 0.02e-9 * codes + 0.0006e-9 * codes ** 2)
    rng = np.random.default_rng(11)
    for index in range(6):
        steps = rng.uniform(0.2, 1.8, duty.CODES - 1) * rng.uniform(0.01, 0.05) * 1e-9
        start = rng.uniform(0.6e-9, 0.95e-9)
        yield f"uneven {index}", period_bank(np.concatenate([[start], start + np.cumsum(steps)]))


def targets(frequency):
    levels = [frequency(code) for code in range(duty.CODES)]
    yield 1.0e9
    yield 0.8e9
    yield levels[0] * 1.05
    yield levels[-1] * 0.95
    for code in range(duty.CODES):
        yield levels[code]
        if code + 1 < duty.CODES:
            yield (levels[code] + levels[code + 1]) / 2
            yield 0.3 * levels[code] + 0.7 * levels[code + 1]
            yield 0.7 * levels[code] + 0.3 * levels[code + 1]


def test_band_search_finds_the_logic_band():
    cases = tried_total = 0
    for name, frequency in banks():
        for target in targets(frequency):
            band, tried = duty.band_search(frequency, target)
            assert band == logic_band(frequency, target), f"{name} at {target:g} Hz, tried {tried}"
            assert len(set(tried)) == len(tried)
            trials = [(code, 0.9, frequency(code)) for code in tried]
            assert duty.band_from_trials(trials, 0.9, target) == band
            cases += 1
            tried_total += len(tried)
    print(f"band_search: {cases} banks and targets, {tried_total / cases:.2f} trials on average")


@pytest.mark.parametrize("target, expected", [(1.0e9, [16, 13, 12]), (0.8e9, [16, 20, 21])])
def test_band_search_on_the_tt_bank(target, expected):
    _, frequency = next(banks())
    assert duty.band_search(frequency, target)[1] == expected


def test_band_search_out_of_order_raises():
    levels = {16: 0.898e9, 13: 0.98e9, 12: 0.975e9}
    with pytest.raises(ValueError, match="code 13 runs at 0.9800 GHz, not slower than code 12"):
        duty.band_search(levels.__getitem__, 1e9)


@pytest.mark.parametrize("text, match", [
    (SEARCH.replace("lock code 12 vctrl 0.866506 freq 1000170000\n", ""), "lock records"),
    (SEARCH + "lock code 12 vctrl 0.866506 freq 1000170000\n", "lock records"),
    ("lock code 12 vctrl 0.866506 freq 1000170000\n", "no search trials"),
    (SEARCH.replace("freq 1.14447E+09", "freq fast"), "not a number"),
    (SEARCH.replace("freq 1.14447E+09", "freq -1.14447E+09"), "positive"),
    (SEARCH.replace("code 8 vctrl", "code 8.5 vctrl"), "band code"),
    (SEARCH.replace("code 8 vctrl", "code 32 vctrl"), "band code"),
    (SEARCH.replace("code 8 vctrl", "code eight vctrl"), "band code"),
    (SEARCH.replace("trial code 8 vctrl 0.9 ", "trial code 8 "), "not understood"),
    (SEARCH + "trial failed at code 12 vctrl 0.9\n", "trial failed"),
    (SEARCH + "search failed: code 13 at 9.9E+08 Hz is not slower than code 12 at 9.8E+08 Hz\n",
     "search failed"),
])
def test_garbled_search_raises(text, match):
    with pytest.raises(ValueError, match=match):
        duty.read_search(text)


# Netlist

def netlist(tmp_path, cells):
    path = tmp_path / "cells.spice"
    path.write_text("".join(f".subckt {cell} a b vdd vss\n.ends\n" for cell in cells))
    return path


def test_splitter_comes_from_its_schematic_when_missing(tmp_path):
    path = netlist(tmp_path, duty.CELLS)
    assert [include.name for include in duty.load_includes(path)] == ["phase_splitter.spice"]


def test_splitter_in_the_netlist_is_used(tmp_path):
    assert duty.load_includes(netlist(tmp_path, duty.CELLS + ("phase_splitter",))) == []


def test_netlist_without_a_cell_under_test_raises(tmp_path):
    path = netlist(tmp_path, ["bias", "clock_mux", "output_driver", "phase_splitter", "vco_behav"])
    with pytest.raises(ValueError, match="no vco"):
        duty.load_includes(path)


# Run output

RUN_LOG = SEARCH + """\
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
1 : condition met: stop  when time > 2.7e-08
doAnalyses: pause requested
simulation interrupted
duty run from 4.8E-09 to 2.83E-08
run done
"""


def write_run(tmp_path, stop=30 * NS):
    t, v = clock(stop=stop)
    path = tmp_path / "duty.txt"
    np.savetxt(path, np.column_stack([t, v, v, v]))
    return path


def test_read_run_known_answer(tmp_path):
    trials, lock, start, columns = duty.read_run(RUN_LOG, write_run(tmp_path))
    print(f"read_run: {len(trials)} trials, duty run from {start:g} s, {columns.shape[0]} rows")
    assert len(trials) == 7 and lock[0] == 12
    assert start == pytest.approx(4.8 * NS)
    assert columns.shape[1] == 4


@pytest.mark.parametrize("abort", [
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-08, timestep = 1.25e-22: trouble with node xvco.xring.o3",
    "tran simulation(s) aborted",
    "Error: measure  span  trig(TARG) : out of interval",
])
def test_read_run_fails_on_an_aborted_log(tmp_path, abort):
    text = RUN_LOG.replace("duty run from", abort + "\nduty run from")
    with pytest.raises(ValueError, match="ngspice stopped short"):
        duty.read_run(text, write_run(tmp_path))


def test_read_run_fails_on_a_script_error(tmp_path):
    text = RUN_LOG + "let: no such function as sum\n"
    with pytest.raises(ValueError, match="script error"):
        duty.read_run(text, write_run(tmp_path))


def test_read_run_fails_on_short_data(tmp_path):
    with pytest.raises(ValueError, match="before the run's stop"):
        duty.read_run(RUN_LOG, write_run(tmp_path, stop=20 * NS))


@pytest.mark.parametrize("text", [
    RUN_LOG.replace("run done\n", ""),
    RUN_LOG.replace("duty run from 4.8E-09 to 2.83E-08\n", ""),
    RUN_LOG.replace("to 2.83E-08", "to 3E-09"),
])
def test_read_run_fails_on_a_run_that_did_not_end(tmp_path, text):
    with pytest.raises(ValueError, match="duty run"):
        duty.read_run(text, write_run(tmp_path))


def test_read_run_fails_on_missing_data(tmp_path):
    with pytest.raises(ValueError, match="not found"):
        duty.read_run(RUN_LOG, tmp_path / "duty.txt")


# Frequency of the duty run

@pytest.mark.parametrize("target, frequency", [(1e9, 1.0196e9), (1e9, 0.9805e9), (0.8e9, 0.8e9),
                                               (0.8e9, 0.8150e9)])
def test_run_frequency_within_two_percent_passes(target, frequency):
    duty.check_frequency(frequency, target)


@pytest.mark.parametrize("target, frequency", [(1e9, 1.0205e9), (1e9, 0.975e9), (0.8e9, 1.0e9),
                                               (0.8e9, float("nan"))])
def test_run_frequency_off_target_raises(target, frequency):
    with pytest.raises(ValueError, match="from its"):
        duty.check_frequency(frequency, target)


def test_run_frequency_is_read_from_the_duty_run(tmp_path):
    # The search locked, but the clock written by the run is 3 % fast
    t, v = clock(frequency=1.03e9)
    _, frequency, _ = duty.clock_figures(t, v, VDD, 2 * NS)
    with pytest.raises(ValueError, match="1.0300 GHz"):
        duty.check_frequency(frequency, 1e9)


# Deck

def test_trials_read_the_ring_after_its_start_up():
    lines = duty.trial_block("12", "0.9", VDD, 1e9, "1.1e9", "1e-11")
    meas = [line for line in lines if line.startswith("meas tran span")]
    assert len(meas) == 1
    assert f"rise={duty.SKIP_CYCLES + 1} " in meas[0]
    assert meas[0].endswith(f"rise={duty.SKIP_CYCLES + duty.TRIAL_CYCLES + 1}")


@pytest.mark.parametrize("target", [1e9, 0.8e9])
def test_search_compares_with_the_target(target):
    text = "\n".join(duty.search_block(VDD, target))
    assert f"if $freq > {target:g}" in text
    assert f"abs($f_high - {target:g}) < abs($f_low - {target:g})" in text


# Steps a cycle

def test_steps_known_answer():
    trials, _ = duty.read_search(SEARCH)
    duty.check_steps(trials, 1.0001e9)


def test_fast_trial_on_a_coarse_step_raises():
    trials, _ = duty.read_search(SEARCH.replace("freq 9.56436E+08 step", "freq 1.1E+09 step"))
    with pytest.raises(ValueError, match="fewer than 50"):
        duty.check_steps(trials, 1.0001e9)


def test_fast_duty_run_on_the_lock_step_raises():
    trials, _ = duty.read_search(SEARCH)
    with pytest.raises(ValueError, match="fewer than 50"):
        duty.check_steps(trials, 1.12e9)
