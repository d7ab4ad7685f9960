"""Measurement and schedule code of the bypass bench."""

from pathlib import Path

import numpy as np
import pytest

import bypass
import cosim

VDD = 1.8
HALF = VDD / 2
CASES = Path(__file__).resolve().parent / "cases"


def square(high, low, cycles=6, start=1e-9, step=1e-12, edge=20e-12):
    """A clock with given high and low times, sampled finely, low before start."""
    t = np.arange(0.0, start + cycles * (high + low) + 1e-9, step)
    v = np.zeros_like(t)
    for k in range(cycles):
        rise = start + k * (high + low)
        v += np.clip((t - rise) / edge, 0, 1) - np.clip((t - rise - high) / edge, 0, 1)
    return t, v * VDD


# Reference stimulus

def test_reference_places_edges_on_the_grid():
    reference = bypass.Reference(4, period=10e-9, first=5e-9)
    rises, falls = reference.edges()
    assert rises == pytest.approx([5e-9, 15e-9, 25e-9, 35e-9])
    assert falls == pytest.approx([10e-9, 20e-9, 30e-9, 40e-9])


def test_reference_moves_one_cycle_or_only_falling_edges():
    reference = bypass.Reference(4, period=10e-9, first=5e-9)
    reference.shift_cycle(1, 250e-12)
    reference.shift_falls([2, 3], 500e-12)
    rises, falls = reference.edges()
    assert rises == pytest.approx([5e-9, 15.25e-9, 25e-9, 35e-9])
    assert falls == pytest.approx([10e-9, 20.25e-9, 30.5e-9, 40.5e-9])


def test_reference_stops_low_and_returns():
    reference = bypass.Reference(6, period=10e-9, first=5e-9)
    reference.stop(2, 3)
    rises, _ = reference.edges()
    assert rises == pytest.approx([5e-9, 15e-9, 45e-9, 55e-9])
    assert reference.cycle_at(40e-9) == 1
    text = reference.pwl(VDD)
    assert text.startswith("pwl(0 0 5e-09 0 5.06e-09 1.8 1e-08 1.8 1.006e-08 0")
    assert "3.5e-08" not in text


def test_reference_refuses_edges_that_overlap():
    reference = bypass.Reference(3, period=10e-9, first=5e-9)
    reference.shift_falls([0], -4.98e-9)
    with pytest.raises(ValueError):
        reference.pwl(VDD)
    with pytest.raises(ValueError):
        bypass.Reference(3).cycle_at(0.0)


# Probe output

def test_pin_changes_are_read_in_seconds():
    text = "VCD info\nbypass 385.1300 1\nenable 33.1300 1\nbypass 445.1300 0\n"
    changes = bypass.parse_pin_changes(text)
    assert changes["bypass"] == [(pytest.approx(385.13e-9), 1), (pytest.approx(445.13e-9), 0)]
    assert changes["enable"] == [(pytest.approx(33.13e-9), 1)]
    assert bypass.change_after(changes, "bypass", 400e-9, 0) == pytest.approx(445.13e-9)
    with pytest.raises(ValueError):
        bypass.change_after(changes, "bypass", 450e-9, 0)


def test_pin_changes_refuse_unknown_or_missing_values():
    with pytest.raises(ValueError):
        bypass.parse_pin_changes("bypass 10.0000 x\n")
    with pytest.raises(ValueError):
        bypass.parse_pin_changes("nothing here\n")


# Locked start

def test_start_pins_need_the_logic_at_the_same_levels_by_the_handover():
    start = bypass.start_pins(12)
    assert start.levels["band2"] == 1 and start.levels["band3"] == 1 and start.levels["band4"] == 0
    text = "\n".join(["enable 25.1300 1", "hold 0.0000 1", "preset 0.0000 1", "hold 105.1300 0",
                      "preset 105.1300 0", "band4 0.0000 1", "band4 105.1300 0",
                      "band3 105.1300 1", "band2 105.1300 1", "band1 0.0000 0",
                      "band0 0.0000 0"]) + "\n"
    start.check(bypass.parse_pin_changes(text))

    # A logic that releases preset after the handover is refused
    late = text.replace("preset 105.1300 0", f"preset {bypass.HANDOVER * 1e9 + 10:.4f} 0")
    with pytest.raises(ValueError, match="preset"):
        start.check(bypass.parse_pin_changes(late))
    with pytest.raises(ValueError, match="band0"):
        start.check(bypass.parse_pin_changes(text.replace("band0 0.0000 0\n", "")))


def test_start_pins_hold_the_buffer_inputs_until_the_handover():
    start = bypass.start_pins(12)
    lines = cosim.instance("logic.vvp", VDD, {"ref": "ref", "fb": "fb", "up": "up", "down": "down"},
                           {name: name for name in cosim.TO_CORE}, start=start)
    held = [line for line in lines if line.startswith("bstart_preset ")]
    assert held == ["bstart_preset start_preset 0 v = time < 1.5e-07 ? 0.0000 : v(logic_preset)"]
    assert "xlogic_buf_preset start_preset 0 0 vbench vbench preset sky130_fd_sc_hd__buf_2" in lines
    assert "xlogic_buf_bypass logic_bypass 0 0 vbench vbench bypass sky130_fd_sc_hd__buf_2" in lines
    with pytest.raises(ValueError):
        cosim.StartPins({"preset": 2}, 1e-7)
    with pytest.raises(ValueError):
        cosim.instance("logic.vvp", VDD, {"ref": "ref", "fb": "fb", "up": "up", "down": "down"},
                       {"bypass": "bypass"}, start=start)


# Pulses and phases

def test_shortest_pulse_finds_the_low_pulse():
    t, v = square(high=550e-12, low=450e-12)
    assert bypass.shortest_pulse(t, v, VDD, 0.5e-9, t[-1]) == pytest.approx(450e-12, abs=2e-12)
    found = bypass.pulses(t, v, VDD, 0.5e-9, t[-1])
    assert min(found, key=lambda pulse: pulse[1])[2] is False


def test_shortest_pulse_finds_the_high_pulse():
    t, v = square(high=450e-12, low=550e-12)
    assert bypass.shortest_pulse(t, v, VDD, 0.5e-9, t[-1]) == pytest.approx(450e-12, abs=2e-12)
    found = bypass.pulses(t, v, VDD, 0.5e-9, t[-1])
    assert min(found, key=lambda pulse: pulse[1])[2] is True


def test_shortest_pulse_sees_a_runt():
    t, v = square(high=500e-12, low=500e-12)
    runt = (t > 3.7e-9) & (t < 3.8e-9)
    v[runt] = VDD
    assert bypass.shortest_pulse(t, v, VDD, 0.5e-9, t[-1]) == pytest.approx(100e-12, abs=25e-12)


def recorded_runt():
    table = np.loadtxt(CASES / "bypass_runt.csv", delimiter=",", skiprows=2)
    return table[:, 0], table[:, 1], table[:, 2]


def test_recorded_output_without_its_dip_passes():
    t, clean, _ = recorded_runt()
    assert bypass.shortest_pulse(t, clean, VDD, 0.5e-9, 7.5e-9) == pytest.approx(500e-12, abs=1e-12)


def test_recorded_dip_to_1_volt_fails_the_pulse_check():
    t, _, dipped = recorded_runt()
    assert np.min(dipped) == pytest.approx(0.0) and np.min(dipped[t > 3.2e-9][:40]) == pytest.approx(1.0)
    with pytest.raises(ValueError, match="runt at 3.3"):
        bypass.shortest_pulse(t, dipped, VDD, 0.5e-9, 7.5e-9)

    # Outside the window the dip is not judged
    assert bypass.shortest_pulse(t, dipped, VDD, 3.6e-9, 7.5e-9) == pytest.approx(500e-12, abs=1e-12)


def test_pulse_ends_only_at_the_other_level():
    t, v = square(high=500e-12, low=500e-12)
    stall = (t > 2.5e-9) & (t < 2.6e-9)
    v[stall] = np.where(t[stall] < 2.55e-9, 0.45, 0.55) * VDD
    found = bypass.transitions(t, v, VDD, 0.5e-9, t[-1])
    assert [rising for _, rising in found] == [True, False] * (len(found) // 2)
    high = [width for begin, width, rising in bypass.pulses(t, v, VDD, 0.5e-9, t[-1])
            if rising and 1.9e-9 < begin < 2.1e-9]
    assert high == [pytest.approx(590e-12, abs=3e-12)]
    low = (t > 1.6e-9) & (t < 1.9e-9)
    v[low] = 0.5 * VDD
    with pytest.raises(ValueError, match="low level"):
        bypass.transitions(t, v, VDD, 0.5e-9, t[-1])


def test_shortest_pulse_fails_without_a_pulse_or_outside_the_trace():
    t, v = square(high=500e-12, low=500e-12)
    with pytest.raises(ValueError):
        bypass.shortest_pulse(t, np.zeros_like(t), VDD, 0.5e-9, t[-1])
    with pytest.raises(ValueError):
        bypass.shortest_pulse(t, v, VDD, 0.5e-9, t[-1] + 1e-9)
    with pytest.raises(ValueError):
        bypass.shortest_pulse(t, v[:-1], VDD, 0.5e-9, 2e-9)


# Runs that stopped short

def write_run(folder, stop_written):
    """A wrdata file of two vectors up to a time, at 25 ps steps."""
    t = np.arange(0.0, stop_written + 1e-15, 25e-12)
    path = folder / "bypass.dat"
    np.savetxt(path, np.column_stack([t, np.sin(t * 1e9), np.cos(t * 1e9)]), fmt="%.10e")
    return bypass.measure.read_wrdata(path, single_scale=True)


def test_transient_that_reaches_its_stop_passes(tmp_path):
    columns = write_run(tmp_path, 40e-9)
    bypass.check_transient("Note: Simulation executed from .control section\n", columns[:, 0], 40e-9)


def test_aborted_transient_fails(tmp_path):
    columns = write_run(tmp_path, 40e-9)
    log = ("doAnalyses: TRAN:  Timestep too small; time = 1.23e-07, timestep = 1.25e-22\n"
           "tran simulation(s) aborted\n")
    with pytest.raises(ValueError, match="Timestep too small"):
        bypass.check_transient(log, columns[:, 0], 40e-9)


def test_short_data_fail(tmp_path):
    columns = write_run(tmp_path, 31e-9)
    with pytest.raises(ValueError, match="before the run's stop"):
        bypass.check_transient("Note: Simulation executed from .control section\n",
                               columns[:, 0], 40e-9)


def test_phase_is_measured_from_the_rise_before():
    rises = np.array([0.0, 1e-9, 2e-9, 3e-9])
    assert bypass.phase_degrees(1.25e-9, rises) == pytest.approx(90)
    assert bypass.phase_degrees(2.75e-9, rises) == pytest.approx(270)
    with pytest.raises(ValueError):
        bypass.phase_degrees(3.5e-9, rises)


def test_margins_in_the_low_phase():
    rises = np.array([0.0, 1e-9, 2e-9])
    falls = np.array([0.45e-9, 1.45e-9])
    after_fall, before_rise = bypass.margins(1.6e-9, rises, falls)
    assert after_fall == pytest.approx(0.15e-9)
    assert before_rise == pytest.approx(0.4e-9)
    with pytest.raises(ValueError):
        bypass.margins(0.2e-9, rises, falls)


def test_duty_is_the_high_share_of_each_cycle():
    t, v = square(high=550e-12, low=450e-12)
    rises = bypass.measure.rising_edges(t, v, HALF)
    falls = bypass.measure.falling_edges(t, v, HALF)
    assert bypass.duty_pct(rises, falls, 0, t[-1]) == pytest.approx(55.0, abs=0.2)
    t, v = square(high=450e-12, low=550e-12)
    rises = bypass.measure.rising_edges(t, v, HALF)
    falls = bypass.measure.falling_edges(t, v, HALF)
    assert bypass.duty_pct(rises, falls, 0, t[-1]) == pytest.approx(45.0, abs=0.2)
    with pytest.raises(ValueError):
        bypass.duty_pct(rises[:2], falls, 0, t[-1])
    with pytest.raises(ValueError):
        bypass.duty_pct(rises, falls[::2], 0, t[-1])


def test_duty_devices_switch_in_before_their_cases():
    cases = []
    for index, skew in enumerate([None, "high", "high", "low", None]):
        case = bypass.Case(f"to_ref_{index}", 0, "ref", (), skew=skew)
        case.pin = (index + 1) * 100e-9
        cases.append(case)
    lines = bypass.skew_lines(cases, VDD, "tt")
    high = next(line for line in lines if line.startswith("vskew_high_source"))
    low = next(line for line in lines if line.startswith("vskew_low_source"))
    lead = bypass.SKEW_LEAD
    assert high.endswith(f"pwl(0 0 {200e-9 - lead:.7g} 0 {200e-9 - lead + bypass.EDGE:.7g} 1.8 "
                         f"{400e-9 - lead:.7g} 1.8 {400e-9 - lead + bypass.EDGE:.7g} 0)")
    assert low.endswith(f"pwl(0 1.8 {400e-9 - lead:.7g} 1.8 {400e-9 - lead + bypass.EDGE:.7g} 0 "
                        f"{500e-9 - lead:.7g} 0 {500e-9 - lead + bypass.EDGE:.7g} 1.8)")
    assert any(line.startswith("xskew_n xcore.xvco.xring.ta xcore.xvco.xring.o3") for line in lines)
    with pytest.raises(SystemExit):
        bypass.skew_lines(cases, VDD, "sf")


def test_follows_counts_edges():
    ring = np.arange(0, 20e-9, 1e-9)
    ref = np.array([0.0, 10e-9])
    assert bypass.follows(ring + 0.3e-9, ring, 0, 19.5e-9)
    assert not bypass.follows(ref + 0.3e-9, ring, 0, 19.5e-9)
    assert not bypass.follows(ring, ref, 0, 19.5e-9)
    assert bypass.follows([], None, 0, 19.5e-9)
    assert not bypass.follows(ring, None, 0, 19.5e-9)


# One switch from synthetic traces

def switch_traces(stuck=False, cut=5.6e-9):
    """A ring clock that hands the output to a slow clock, cut at a time in the ring's cycle."""
    t = np.arange(0.0, 40e-9, 2e-12)
    ring = (np.mod(t, 1e-9) < 0.5e-9) * VDD
    slow = (np.mod(t, 4e-9) < 2e-9) * VDD
    en_pll = (t < cut) * VDD
    en_ref = (t > 10.5e-9) * VDD
    out = ring * (en_pll > HALF) + slow * (en_ref > HALF)
    if stuck:
        out = ring * (en_pll > HALF)
    wave = {"t": t, "out": out, "clk": ring, "ref": slow, "en_pll": en_pll, "en_ref": en_ref}
    wave["out_rises"] = bypass.measure.rising_edges(t, out, HALF)
    wave["clk_rises"] = bypass.measure.rising_edges(t, ring, HALF)
    wave["ref_rises"] = bypass.measure.rising_edges(t, slow, HALF)
    return wave


def test_case_window_runs_from_the_write_to_20_ns_after_settling():
    case = bypass.Case("to_ref_1", 0, "ref", (("en_pll", 0), ("en_ref", 1)))
    case.start = 1e-9
    settled, stop, shortest = bypass.measure_case(case, switch_traces(), HALF, 39e-9)
    assert settled == pytest.approx(10.5e-9, abs=3e-12)
    assert stop == pytest.approx(30.5e-9, abs=3e-12)
    assert shortest == pytest.approx(0.5e-9, abs=5e-12)


def test_case_sees_a_ring_pulse_cut_short():
    case = bypass.Case("to_ref_1", 0, "ref", (("en_pll", 0), ("en_ref", 1)))
    case.start = 1e-9
    _, _, shortest = bypass.measure_case(case, switch_traces(cut=5.1e-9), HALF, 39e-9)
    assert shortest == pytest.approx(0.1e-9, abs=5e-12)


def test_case_fails_when_the_output_is_stuck_or_late():
    case = bypass.Case("to_ref_1", 0, "ref", (("en_pll", 0), ("en_ref", 1)))
    case.start = 1e-9
    with pytest.raises(ValueError):
        bypass.measure_case(case, switch_traces(stuck=True), HALF, 39e-9)
    with pytest.raises(ValueError):
        bypass.measure_case(case, switch_traces(), HALF, 25e-9)
    case.deadline = 6e-9
    with pytest.raises(ValueError):
        bypass.measure_case(case, switch_traces(), HALF, 39e-9)
    missing = bypass.Case("to_ring_1", 0, "ring", (("en_pll", 1),))
    missing.start = 1e-9
    with pytest.raises(ValueError):
        bypass.measure_case(missing, switch_traces(), HALF, 39e-9)


# The schedule against the logic in Icarus

def test_schedule_moves_the_edges_that_launch_each_switch(tmp_path):
    writes, reference, cases, end = bypass.schedule(tmp_path, 12)
    rises, falls = reference.rises, reference.falls
    grid = bypass.FIRST_EDGE + bypass.T_REF * np.arange(rises.size)
    to_ref = [case for case in cases if case.direction == "to_ref"]
    to_ring = [case for case in cases if case.direction == "to_ring"]
    assert len(to_ref) >= 4 and len(to_ring) >= 4
    for case in to_ref:
        moved = rises[case.launch] - grid[case.launch]
        assert moved == pytest.approx(case.shift * bypass.T_RING)
        assert 0 < case.pin - rises[case.launch] < 1e-9
    for case in to_ring:
        assert falls[case.launch + 2] - grid[case.launch + 2] - bypass.T_REF / 2 == pytest.approx(
            case.shift * bypass.T_RING)
    phases = sorted({case.shift for case in to_ref})
    assert len(phases) >= 4 and phases[-1] - phases[0] >= 0.6
    moved = np.nonzero(np.abs(rises - grid) > 1e-15)[0]
    assert set(moved) <= {case.launch for case in to_ref}

    # Every switch begins after the one before has had its time
    pins = [case.pin for case in cases]
    assert all(later - earlier >= 45e-9 for earlier, later in zip(pins, pins[1:]))
    stopped = next(case for case in cases if case.deadline is not None)
    assert not reference.present[reference.cycle_at(stopped.start) + 1]
    assert (cosim.CTRL, bypass.RING) in [(address, data) for at, address, data in writes
                                         if at * 1e-9 > stopped.start]
    assert end > cases[-1].pin
    assert cases[0].pin > bypass.HANDOVER


def test_unchecked_settings_are_refused():
    with pytest.raises(ValueError):
        bypass.Reference(0)
