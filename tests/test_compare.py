# Tests of the model-to-transistor comparison

import re

import numpy as np
import pytest

import compare
import measure

NS = 1e-9
PS = 1e-12
T_REF = 10 * NS
STEP = 1.2 * NS
CYCLES = 60


# Signal helpers

def ringing(step, times):
    """fb - ref after a reference step, starting at minus the step."""
    times = np.asarray(times, dtype=float)
    return -step * np.exp(-times / (80 * NS)) * np.cos(2 * np.pi * times / (300 * NS))


def edge_times(cycles=CYCLES, step=STEP, start=100 * NS, back=-1):
    index = np.arange(2 * cycles + 1)
    times = start + index * T_REF
    times[index >= cycles] += back * step
    return times


def loop_offsets(times, static, response=ringing, step=STEP, cycles=CYCLES):
    """Offsets of a loop that follows response around a static offset, and its held fb edge."""
    steps = [(times[0], step), (times[cycles], -step)]
    held_fb = times[0] - step + static
    return compare.superposed(response, steps, times) + static, held_fb


# step_error_pct

def test_identical_responses_give_zero():
    times = np.arange(50) * T_REF
    model = ringing(STEP, times)
    assert compare.step_error_pct(STEP, times, model, model) == 0


@pytest.mark.parametrize("peak", [1.0, 0.5])
def test_scaled_response_gives_its_share(peak):
    times = np.arange(50) * T_REF
    model = peak * ringing(STEP, times)
    assert compare.step_error_pct(STEP, times, 1.2 * model, model) == pytest.approx(20 * peak)


def test_error_is_a_share_of_the_step_size():
    times = np.arange(50) * T_REF
    model = ringing(STEP, times)
    shifted = model + 60 * PS
    assert compare.step_error_pct(STEP, times, shifted, model) == pytest.approx(5)
    assert compare.step_error_pct(-STEP, times, shifted, model) == pytest.approx(5)


@pytest.mark.parametrize("times, transistor, model", [
    (np.arange(1, 51) * T_REF, np.zeros(50), np.zeros(50)),
    (np.arange(50) * T_REF, np.zeros(49), np.zeros(50)),
    (np.arange(50) * T_REF, np.zeros(50), np.zeros(51)),
    ([], [], []),
    (np.arange(50) * T_REF, np.full(50, np.nan), np.zeros(50)),
    (np.arange(50) * T_REF, np.zeros(50), np.r_[np.zeros(49), np.inf]),
    (np.arange(50)[::-1] * T_REF, np.zeros(50), np.zeros(50)),
    (np.arange(50) * T_REF, ["x"] * 50, np.zeros(50)),
])
def test_bad_responses_fail(times, transistor, model):
    print(f"checking {len(times)} times against {len(transistor)} and {len(model)} samples")
    with pytest.raises(ValueError):
        compare.step_error_pct(STEP, times, transistor, model)


@pytest.mark.parametrize("step", [0, np.nan, None])
def test_bad_step_fails(step):
    times = np.arange(5) * T_REF
    with pytest.raises((ValueError, TypeError)):
        compare.step_error_pct(step, times, np.zeros(5), np.zeros(5))


# worse_direction

@pytest.mark.parametrize("up, down", [(3.0, 7.5), (7.5, 3.0)])
def test_worse_direction_in_both_orders(up, down):
    assert compare.worse_direction(up, down) == 7.5


@pytest.mark.parametrize("up, down", [(np.nan, 1.0), (1.0, -2.0), (1.0, np.inf)])
def test_worse_direction_rejects_bad_shares(up, down):
    with pytest.raises(ValueError):
        compare.worse_direction(up, down)


# superposed

def test_superposition_adds_steps_from_their_own_times():
    def response(step, after):
        return -step * np.exp(-after / (50 * NS))

    times = np.arange(40) * T_REF
    total = compare.superposed(response, [(0.0, STEP), (200 * NS, -STEP)], times)
    assert total[0] == pytest.approx(-STEP)
    assert total[19] == pytest.approx(-STEP * np.exp(-190 / 50))
    assert total[20] == pytest.approx(STEP - STEP * np.exp(-200 / 50))


# split_steps

def test_split_finds_both_steps():
    times = edge_times()
    up, down = compare.split_steps(times, STEP, CYCLES)
    assert up == times[0]
    assert down == times[CYCLES]


@pytest.mark.parametrize("times", [
    edge_times(back=+1),
    edge_times(back=0),
    edge_times()[:-1],
    np.r_[edge_times()[:5], edge_times()[5:] + 0.3 * NS],
])
def test_split_rejects_a_wrong_reference(times):
    with pytest.raises(ValueError):
        compare.split_steps(times, STEP, CYCLES)


# compare_responses

def test_matching_loop_agrees_and_gives_its_static_offset():
    times = edge_times()
    offsets, held_fb = loop_offsets(times, static=6 * PS)
    figures, rows = compare.compare_responses(ringing, times, offsets, held_fb, STEP, CYCLES)
    assert figures["step_error_pct"] == pytest.approx(0, abs=1e-6)
    assert figures["static_offset_ps"] == pytest.approx(6, abs=1e-3)
    assert figures["step_up_ps"] == pytest.approx(1200, abs=1e-3)
    assert rows.shape == (times.size, 3)


@pytest.mark.parametrize("scale_up, scale_down, worse", [(1.2, 1.0, "up"), (1.0, 1.1, "down")])
def test_the_worse_direction_counts(scale_up, scale_down, worse):
    def transistor(step, after):
        return (scale_up if step > 0 else scale_down) * ringing(step, after)

    times = edge_times()
    offsets, held_fb = loop_offsets(times, static=-10 * PS, response=transistor)
    figures, _ = compare.compare_responses(ringing, times, offsets, held_fb, STEP, CYCLES)
    print(f"up {figures['step_error_up_pct']:.2f} %, down {figures['step_error_down_pct']:.2f} %")
    expected = 100 * (max(scale_up, scale_down) - 1)
    assert figures[f"step_error_{worse}_pct"] == pytest.approx(expected, rel=0.05)
    assert figures["step_error_pct"] == figures[f"step_error_{worse}_pct"]


def test_a_model_of_the_opposite_sign_fails():
    times = edge_times()
    offsets, held_fb = loop_offsets(times, static=0)
    with pytest.raises(ValueError, match="model starts"):
        compare.compare_responses(lambda step, after: -ringing(step, after),
                                  times, offsets, held_fb, STEP, CYCLES)


def test_a_run_cut_short_fails():
    times = edge_times()
    offsets, held_fb = loop_offsets(times, static=0)
    with pytest.raises(ValueError):
        compare.compare_responses(ringing, times[:-3], offsets[:-3], held_fb, STEP, CYCLES)


# reference_source

def test_reference_source_places_each_edge():
    edges = np.array([5, 15, 24, 34]) * NS
    text = compare.reference_source(edges, 1.8, T_REF)
    numbers = [float(word) for word in re.match(r"pwl\((.*)\)$", text).group(1).split()]
    t, v = np.array(numbers[0::2]), np.array(numbers[1::2])
    assert np.all(np.diff(t) > 0)
    rising = measure.rising_edges(t, v, 0.9)
    falling = measure.falling_edges(t, v, 0.9)
    np.testing.assert_allclose(rising, edges + compare.EDGE / 2, atol=1e-15)
    np.testing.assert_allclose(falling, edges + T_REF / 2 + compare.EDGE / 2, atol=1e-15)


# The model's own step response

def test_a_loop_that_follows_the_model_agrees():
    from model import loop as model_loop
    from model.parameters import CornerParameters

    points = [[9, 0.9, 0.9875e9], [9, 0.95, 1.0009e9], [9, 1.0, 1.0140e9], [10, 0.9, 0.9623e9]]
    params = CornerParameters(
        corner="tt", vdd=1.8, temp=27, window_v=(0.45, 1.35), ring=points,
        icp_a=[70e-6, 61e-6, 52e-6, 44e-6], r_ohm=15e3, c1_f=16e-12, c2_f=0.36e-12,
        pfd_reset_s=0.2e-9, divider_delay_s=0.4e-9, trim_table=[0] * 32,
        pump={"vctrl_v": [0.45, 1.35], "up_a": [[70e-6, 61e-6, 52e-6, 44e-6]] * 2,
              "down_a": [[70e-6, 61e-6, 52e-6, 44e-6]] * 2})

    def response(step, after):
        return model_loop.step_response(params, 9, 10, 0.95, step, after)

    times = edge_times()
    offsets, held_fb = loop_offsets(times, static=5 * PS, response=response)
    figures, _ = compare.compare_responses(response, times, offsets, held_fb, STEP, CYCLES)
    assert figures["step_error_pct"] == pytest.approx(0, abs=1e-4)


# Reading the transistor runs

class StepSetup:
    def __init__(self, folder):
        self.folder = folder


def fake_simulate(monkeypatch, log, end):
    def simulate(setup, path, data):
        (setup.folder / f"{path.stem}.log").write_text(log)
        t = np.linspace(0, end, 400)
        return np.column_stack([t, np.sin(t / T_REF)]), 1.0

    monkeypatch.setattr(compare.loop, "simulate", simulate)


def test_step_data_that_reach_the_stop_pass(monkeypatch, tmp_path):
    print("read_step_data: a clean log and data up to the stop pass")
    fake_simulate(monkeypatch, "Circuit: * Loop bench, step\n", 833 * NS)
    columns, _ = compare.read_step_data(StepSetup(tmp_path), tmp_path / "step.sp",
                                        tmp_path / "step.dat", 833 * NS, "compare step run")
    assert columns[-1, 0] == pytest.approx(833 * NS)


def test_step_data_from_an_aborted_run_fail(monkeypatch, tmp_path):
    print("read_step_data: an abort in the log fails, although the data reach the stop")
    fake_simulate(monkeypatch, "doAnalyses: TRAN:  Timestep too small\ntran simulation(s) aborted\n",
                  833 * NS)
    with pytest.raises(ValueError, match="stopped short"):
        compare.read_step_data(StepSetup(tmp_path), tmp_path / "step.sp", tmp_path / "step.dat",
                               833 * NS, "compare step run")


def test_step_data_that_end_early_fail(monkeypatch, tmp_path):
    print("read_step_data: data that end 200 ns before the stop fail")
    fake_simulate(monkeypatch, "Circuit: * Loop bench, step\n", 633 * NS)
    with pytest.raises(ValueError, match="before the run's stop"):
        compare.read_step_data(StepSetup(tmp_path), tmp_path / "step.sp", tmp_path / "step.dat",
                               833 * NS, "compare step run")


# The open-loop trials

class TrialSetup:
    def __init__(self, folder):
        self.folder = folder
        self.target = 1.0e9
        self.vdd = 1.8


def fake_trials(monkeypatch, folder, log_text):
    def search_voltage(setup, band, at_vmid):
        (folder / "open_loop.log").write_text(log_text)
        return 0.8638, 1.0002e9, 254e6

    monkeypatch.setattr(compare.loop, "ring_frequency", lambda setup, band, vctrl: 1.009e9)
    monkeypatch.setattr(compare.loop, "search_voltage", search_voltage)


def test_clean_open_loop_trials_give_the_lock_voltage(monkeypatch, tmp_path):
    print("lock_voltage: a clean open-loop log passes")
    fake_trials(monkeypatch, tmp_path, "open loop ready\n* trial 1: open_code12\ntrial 1 done\n")
    assert compare.lock_voltage(TrialSetup(tmp_path), 12) == (0.8638, 254e6)


def test_an_aborted_open_loop_trial_fails(monkeypatch, tmp_path):
    print("lock_voltage: an abort in the open-loop log fails")
    fake_trials(monkeypatch, tmp_path, "open loop ready\n* trial 1: open_code12\n"
                "doAnalyses: TRAN:  Timestep too small\ntrial 1 done\n")
    with pytest.raises(ValueError, match="open-loop trials: ngspice stopped short"):
        compare.lock_voltage(TrialSetup(tmp_path), 12)


# The held divider

def fake_phase_run(monkeypatch, fb_period):
    def simulate(setup, path, data):
        (setup.folder / f"{path.stem}.log").write_text("Circuit: * Loop bench, phase\n")
        t = np.linspace(0, 45 * NS, 9001)
        fb = np.where((t % fb_period) < fb_period / 2, 1.8, 0.0)
        return np.column_stack([t, fb]), 1.0

    monkeypatch.setattr(compare.loop, "deck", lambda setup, title, *args, **kwargs: (
        setup.folder / f"{title}.sp", setup.folder / f"{title}.dat"))
    monkeypatch.setattr(compare.loop, "simulate", simulate)


def test_a_divider_that_counts_short_fails(monkeypatch, tmp_path):
    print("step_run: held divider edges 7.66 ns apart fail before the step run")
    fake_phase_run(monkeypatch, 7.66 * NS)
    setup = TrialSetup(tmp_path)
    with pytest.raises(SystemExit, match="not one reference period"):
        compare.step_run(setup, 12, 0.8638)


# What the compare bench measures at lock

def load_model_bench():
    import importlib.util
    from pathlib import Path

    # Load the bench by path, because its name is also that of the model package
    spec = importlib.util.spec_from_file_location(
        "model_bench", Path(__file__).resolve().parents[1] / "benches" / "model.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


def sloped_parameters():
    """Every band measured at three voltages, with bands 9 to 12 reaching 1 GHz."""
    from model.parameters import CornerParameters

    points = [[code, v, 2.06e9 / (1 + 0.1 * code) * (1 + 0.25 * (v - 0.9))]
              for code in range(32) for v in (0.45, 0.9, 1.35)]
    currents = [70e-6, 61e-6, 52e-6, 44e-6]
    return CornerParameters(
        corner="tt", vdd=1.8, temp=27, window_v=(0.45, 1.35), ring=points, icp_a=currents,
        r_ohm=15e3, c1_f=20e-12, c2_f=0.36e-12, pfd_reset_s=0.2e-9, divider_delay_s=0.4e-9,
        trim_table=[0] * 32, pump={"vctrl_v": [0.45, 1.35], "up_a": [currents] * 2,
                                   "down_a": [currents] * 2})


def test_searched_only_pump_points_are_the_searched_lock_and_mid_rail():
    print("lock_voltages: every lockable band for the model bench, the searched one for compare")
    from model import loop as model_loop

    bench = load_model_bench()
    params = sloped_parameters()
    lockable = model_loop.lockable_bands(params, 10)
    assert [code for code, _ in lockable] == [9, 10, 11, 12]
    band, vlock = model_loop.searched_lock(params, 10)
    assert band == 11
    assert bench.lock_voltages(params, (10,)) == sorted([v for _, v in lockable] + [0.9])
    assert bench.lock_voltages(params, (10,), searched_only=True) == sorted([vlock, 0.9])


def test_searched_only_prints_no_lockable_count(capsys):
    print("print_blocks: no lockable_bands figure when only the searched band was closed")
    bench = load_model_bench()
    blocks = {"pump": None, "filter": None, "pfd": None, "divider": None, "ring": None,
              "timed": {}}
    names = {}
    for searched_only in (False, True):
        bench.print_blocks(blocks, sloped_parameters(), bench.Figures(), (10,), searched_only)
        printed = capsys.readouterr().out
        names[searched_only] = [line.split(" = ")[0] for line in printed.splitlines()
                                if " = " in line]
    assert "lockable_bands_n10" in names[False]
    assert "lockable_bands_n10" not in names[True]
    assert names[True] == [name for name in names[False] if name != "lockable_bands_n10"]
