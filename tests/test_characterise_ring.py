# Tests of the ring characterisation

from pathlib import Path

import numpy as np
import pytest

from characterise import ring

A = 0.75e-9
WEIGHTS = np.array([0.021, 0.043, 0.090, 0.180, 0.370]) * 1e-9


def bank(codes, a=A, weights=WEIGHTS):
    return ring.bank_frequency(a, weights, np.asarray(codes))


# Bank fit

def test_fit_recovers_offset_and_weights():
    print("fit_bank: known offset and bit weights")
    codes = [0, 1, 2, 4, 8, 16, 31]
    a, weights = ring.fit_bank(codes, bank(codes))
    assert a == pytest.approx(A, rel=1e-9)
    assert weights == pytest.approx(WEIGHTS, rel=1e-9)


def test_fit_predicts_unmeasured_codes():
    codes = [0, 1, 2, 4, 8, 16]
    a, weights = ring.fit_bank(codes, bank(codes))
    assert ring.bank_frequency(a, weights, np.array([13, 27])) == pytest.approx(bank([13, 27]), rel=1e-9)


def test_fit_needs_every_bit():
    with pytest.raises(ValueError, match="separate"):
        ring.fit_bank([0, 31, 16, 15], bank([0, 31, 16, 15]))


def test_fit_rejects_a_bit_that_speeds_up():
    codes = [0, 1, 2, 4, 8, 16]
    frequencies = bank(codes)
    frequencies[-1], frequencies[0] = frequencies[0], frequencies[-1]
    with pytest.raises(ValueError, match="slower"):
        ring.fit_bank(codes, frequencies)


def test_fit_rejects_missing_values():
    codes = [0, 1, 2, 4, 8, 16]
    frequencies = bank(codes)
    frequencies[2] = np.nan
    with pytest.raises(ValueError, match="missing"):
        ring.fit_bank(codes, frequencies)
    with pytest.raises(ValueError):
        ring.fit_bank(codes, frequencies[:-1])


def test_scale_bank_matches_both_ends():
    a, weights = ring.scale_bank(WEIGHTS, 1.2e9, 0.6e9)
    assert ring.bank_frequency(a, weights, np.array([0, 31])) == pytest.approx([1.2e9, 0.6e9])
    with pytest.raises(ValueError):
        ring.scale_bank(WEIGHTS, 0.6e9, 1.2e9)


# Band search

def test_search_follows_the_logic():
    print("search: bits from band4, then the nearer neighbour")
    frequencies = dict(enumerate(bank(range(32))))
    target = 1.0e9
    band, visited = ring.search(frequencies.get, target)
    assert visited[0] == 16
    faster = max(code for code in range(32) if frequencies[code] > target)
    assert band in (faster, faster + 1)
    assert band == min((faster, faster + 1), key=lambda code: abs(frequencies[code] - target))


def test_search_takes_the_nearer_neighbour_either_way():
    frequencies = {code: 2.0e9 - 0.1e9 * code for code in range(32)}
    band, _ = ring.search(frequencies.get, 1.04e9)
    assert band == 10
    band, _ = ring.search(frequencies.get, 1.06e9)
    assert band == 9


def test_search_stops_at_the_slowest_code():
    frequencies = {code: 3.0e9 for code in range(32)}
    band, _ = ring.search(frequencies.get, 1.0e9)
    assert band == 31


# Lock voltage

def test_lock_voltage_interpolates():
    assert ring.lock_voltage([0.45, 0.9, 1.35], [0.8e9, 1.0e9, 1.1e9], 1.05e9) == pytest.approx(1.125)
    assert ring.lock_voltage([1.35, 0.45, 0.9], [1.1e9, 0.8e9, 1.0e9], 0.9e9) == pytest.approx(0.675)


def test_lock_voltage_outside_the_band():
    assert ring.lock_voltage([0.45, 0.9, 1.35], [0.8e9, 1.0e9, 1.1e9], 1.2e9) is None
    assert ring.lock_voltage([0.45, 0.9, 1.35], [0.8e9, 1.0e9, 1.1e9], 0.7e9) is None


def test_lock_voltage_rejects_a_falling_curve():
    with pytest.raises(ValueError, match="rise"):
        ring.lock_voltage([0.45, 0.9, 1.35], [1.1e9, 1.0e9, 0.8e9], 1.0e9)


# Run order

def test_run_order_probes_at_code_jumps():
    print("run_order: a new vctrl wherever the code jumps")
    runs = ring.run_order([(0, 0.9), (1, 0.9), (8, 0.9), (16, 0.9), (17, 0.9), (0, 1.35)])
    voltages = [vctrl for _, vctrl in runs]
    assert [code for code, _ in runs] == [0, 1, 8, 16, 17, 0]
    assert voltages[0] == voltages[1]
    assert voltages[2] != voltages[1] and voltages[3] != voltages[2]
    assert voltages[4] == voltages[3]
    assert voltages[5] == 1.35
    assert max(abs(run - 0.9) for run in voltages[:5]) <= 1.5 * ring.NUDGE_V


# Solver

def test_solver_header_keeps_the_corner_and_selects_klu(tmp_path):
    print("solver_header: the corner's lines, then KLU")
    header = tmp_path / "tt.spice"
    header.write_text(".lib models.spice tt\n.temp 27\n.param vdd=1.8")
    lines = ring.solver_header(header, tmp_path).read_text().splitlines()
    assert lines == [".lib models.spice tt", ".temp 27", ".param vdd=1.8", ".options klu"]


def test_solver_header_needs_the_corner(tmp_path):
    with pytest.raises(FileNotFoundError):
        ring.solver_header(tmp_path / "missing.spice", tmp_path)


# Points around every lock voltage

def bent_ring(code, vctrl):
    """Bank of the fit above whose frequency bends with vctrl, steepest near 0.9 V."""
    return float(bank([code])[0]) * (1 + 0.25 * (vctrl - 0.9) - 0.2 * (vctrl - 0.9) ** 2)


def fake_bench(monkeypatch, frequency=bent_ring):
    """ring.measure on a ring given by frequency(code, vctrl), with no simulator."""
    runs = []

    def run_deck(header, netlist, folder, vdd, points, name, on_point, periods=None):
        for period, (code, vctrl) in zip(periods or [], points):
            assert 0.9 < period * frequency(code, round(vctrl, 4)) < 1.0
        runs.append(list(points))
        for index, (code, vctrl) in enumerate(points):
            on_point(index, np.array([[0.0, frequency(code, round(vctrl, 4))]]))

    monkeypatch.setattr(ring, "run_deck", run_deck)
    monkeypatch.setattr(ring.vco, "clock_frequency", lambda t, v, vdd: float(v[0]))
    return runs


def test_every_lockable_band_gets_points_either_side(monkeypatch, tmp_path):
    print("ring.measure: points 50 mV either side of every lock voltage")
    fake_bench(monkeypatch)
    (tmp_path / "header.spice").write_text(".lib sky130.lib.spice tt\n")
    window = (0.3, 1.5)
    result = ring.measure(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, "tt",
                          1.8, (10, 8), 100e6, window, log=lambda text: None)
    assert result["window_v"] == window
    found = {(int(code), v) for code, v, _ in result["points"]}
    for ratio in (10, 8):
        assert result["lockable"][ratio]
        for code, vlock in result["lockable"][ratio]:
            sides = [v for c, v in found if c == code and 0 < abs(v - vlock) <= 0.051]
            assert any(v < vlock for v in sides) and any(v > vlock for v in sides), (code, vlock)
            assert window[0] <= vlock <= window[1]
            voltages = sorted(v for c, v in found if c == code)
            frequencies = [bent_ring(code, round(v, 4)) for v in voltages]
            assert np.interp(vlock, voltages, frequencies) == pytest.approx(ratio * 100e6, rel=1e-9)


def measure_fake(tmp_path, ratios, searched_only=False):
    tmp_path.mkdir(parents=True, exist_ok=True)
    (tmp_path / "header.spice").write_text(".lib sky130.lib.spice tt\n")
    return ring.measure(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, "tt",
                        1.8, ratios, 100e6, (0.3, 1.5), log=lambda text: None,
                        searched_only=searched_only)


def paired_codes(runs):
    """Codes run away from the window's ends and middle, which only a lock pair adds.

    A run nudges vctrl by 1 uV where the code jumps, so the voltages are rounded.
    """
    return {code for points in runs for code, vctrl in points
            if round(vctrl, 4) not in (0.3, 0.9, 1.5)}


def test_searched_only_pairs_the_searched_band_alone(monkeypatch, tmp_path):
    print("ring.measure searched_only: the searched band's pair and no other band's")
    runs = fake_bench(monkeypatch)
    result = measure_fake(tmp_path, (10,), searched_only=True)
    band, vlock = result["searched_lock"][10]
    assert band == result["searched"][10]
    assert "lockable" not in result
    assert paired_codes(runs) == {band}

    # Check that only the visited codes and the bank's ends hold all three voltages
    complete = {int(code) for code, _, _ in result["points"]}
    assert complete == set(result["visited"][10]) | set(ring.END_CODES)
    assert result["simulated_points"] == sum(len(points) for points in runs)

    # Check that the pair brackets the lock voltage on the band's own curve
    rows = sorted((v, f) for code, v, f in result["points"] if code == band)
    voltages = [v for v, _ in rows]
    assert any(vlock - 0.051 <= v < vlock for v in voltages)
    assert any(vlock < v <= vlock + 0.051 for v in voltages)
    assert np.interp(vlock, voltages, [f for _, f in rows]) == pytest.approx(1e9, rel=1e-9)


def test_searched_only_keeps_the_searched_band_points(monkeypatch, tmp_path):
    print("ring.measure searched_only: the searched band's points match the full run's")
    fake_bench(monkeypatch)
    full = measure_fake(tmp_path / "full", (10,))
    fake_bench(monkeypatch)
    searched = measure_fake(tmp_path / "searched", (10,), searched_only=True)
    band = full["searched"][10]
    assert searched["searched"] == full["searched"]
    assert searched["visited"] == full["visited"]
    assert [row for row in searched["points"] if row[0] == band] == [
        row for row in full["points"] if row[0] == band]
    assert searched["searched_lock"][10][1] == pytest.approx(dict(full["lockable"][10])[band],
                                                             abs=1e-12)
    assert searched["simulated_points"] < full["simulated_points"]


def test_full_measurement_pairs_every_lockable_band(monkeypatch, tmp_path):
    print("ring.measure: every lockable band gets a pair, not only the searched one")
    runs = fake_bench(monkeypatch)
    result = measure_fake(tmp_path, (10,))
    lockable = [code for code, _ in result["lockable"][10]]
    assert len(lockable) > 1
    assert paired_codes(runs) == set(lockable)
    assert "searched_lock" not in result


def test_searched_only_fails_when_the_searched_band_misses(monkeypatch, tmp_path):
    print("ring.measure searched_only: a searched band that cannot reach the target fails")

    def flat_ring(code, vctrl):
        # Every band but 12 and 13 has a curve too flat to reach the target
        slope = 0.25 if code in (12, 13) else 0.001
        return float(bank([code])[0]) * (1 + slope * (vctrl - 0.9))

    fake_bench(monkeypatch, flat_ring)
    full = measure_fake(tmp_path / "full", (10,))
    assert full["searched"][10] not in [code for code, _ in full["lockable"][10]]
    fake_bench(monkeypatch, flat_ring)
    with pytest.raises(RuntimeError, match="searched band"):
        measure_fake(tmp_path / "searched", (10,), searched_only=True)


def test_known_period_deck_drops_every_probe(monkeypatch, tmp_path):
    print("known_period_deck: no probe runs, each point from its given period")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    header, cells = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text(".lib sky130.lib.spice tt\n.include sky130_fd_sc_hd.spice\n")
    cells.write_text("")
    points = [(3, 0.5), (3, 0.6), (9, 0.7)]
    probed = ring.vco.deck(header, cells, 1.8, points)
    text = ring.known_period_deck(header, cells, 1.8, points, [1.1e-9, 1.0e-9, 1.2e-9])
    assert probed.count("\ntran ") == 6
    assert text.count("\ntran ") == 3
    assert "period * 4" not in text
    assert [line for line in text.splitlines() if line.startswith("let period = 1")] == [
        "let period = 1.100000e-09", "let period = 1.000000e-09", "let period = 1.200000e-09"]
    with pytest.raises(ValueError, match="points"):
        ring.known_period_deck(header, cells, 1.8, points, [1e-9])


def test_predicted_frequency_follows_the_nearest_segment():
    found = {(4, 0.45): 0.9e9, (4, 0.9): 1.0e9, (4, 1.35): 1.05e9, (5, 0.9): 0.95e9}
    assert ring.predicted_frequency(found, 4, 0.6) == pytest.approx(0.9e9 + 0.15 / 0.45 * 0.1e9)
    assert ring.predicted_frequency(found, 4, 1.45) == pytest.approx(1.05e9 + 0.1 / 0.45 * 0.05e9)
    with pytest.raises(ValueError, match="fewer"):
        ring.predicted_frequency(found, 5, 0.9)


# Runs that stop short

def fake_points(monkeypatch, log_tail="", short=False):
    """vco.run_points writing a log with each point's stop, and data that may end early."""

    def run_points(header, netlist, folder, vdd, points, name, on_point, text=None):
        assert text.count("echo stop ") == len(points)
        lines = ["Circuit: * vco bench"]
        for index, (code, vctrl) in enumerate(points):
            stop = 11e-9
            end = 0.7 * stop if short and index == len(points) - 1 else stop
            t = np.linspace(0, end, 100)
            on_point(index, np.column_stack([t, np.sin(2e9 * np.pi * t)]))
            lines += [f"point {index} done 2e-11", f"stop {index} {stop:g}"]
        (Path(folder) / f"{name}.log").write_text("\n".join(lines) + "\n" + log_tail)

    monkeypatch.setattr(ring.vco, "run_points", run_points)
    monkeypatch.setattr(ring.vco, "deck", lambda header, netlist, vdd, points: "\n".join(
        f"wrdata point{index}.txt v(clk) i(vvdd)" for index in range(len(points))))


def run_two_points(tmp_path):
    found = []
    ring.run_deck(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, 1.8,
                  [(3, 0.5), (4, 0.5)], "ring0", lambda index, data: found.append(index) or 1e9)
    return found


def test_run_deck_passes_whole_points(monkeypatch, tmp_path):
    print("run_deck: a clean log and points that reach their stop times pass")
    fake_points(monkeypatch)
    assert run_two_points(tmp_path) == [0, 1]


def test_run_deck_fails_on_an_aborted_log(monkeypatch, tmp_path):
    print("run_deck: an abort in the log fails")
    fake_points(monkeypatch, log_tail="doAnalyses: TRAN:  Timestep too small\n")
    with pytest.raises(ValueError, match="Timestep too small"):
        run_two_points(tmp_path)


def test_run_deck_fails_on_a_short_point(monkeypatch, tmp_path):
    print("run_deck: a point whose data end before its stop fails")
    fake_points(monkeypatch, short=True)
    with pytest.raises(ValueError, match="point 1.*before the run's stop"):
        run_two_points(tmp_path)


def test_with_stops_echoes_every_point():
    text = ring.with_stops("tran 1p 10n\nwrdata point0.txt v(clk)\ntran 1p 10n\nwrdata point1.txt v(clk)")
    assert text.splitlines()[2] == "echo stop 0 $&tstop"
    assert text.splitlines()[-1] == "echo stop 1 $&tstop"
