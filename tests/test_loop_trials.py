# Tests of the loop bench's open-loop trials and run length

import sys
from pathlib import Path

import numpy as np
import pytest

import loop

CASES = Path(__file__).resolve().parent / "cases"
FAKE = CASES / "fake_ngspice.py"
sys.path.insert(0, str(CASES))
import fake_ngspice  # noqa: E402
from conftest import ngspice_on_path  # noqa: E402

VDD = 1.8
NS = 1e-9


# Helpers

def sine(frequency, stop=loop.OPEN_LOOP_STOP, step=15e-12, start=0.0):
    t = np.arange(0, stop, step)
    return t, VDD / 2 * (1 + np.sin(2 * np.pi * frequency * (t - start)))


@pytest.fixture
def setup(tmp_path, monkeypatch):
    """A setup whose ngspice is the stand-in, with its starts counted."""
    ngspice_on_path(tmp_path, monkeypatch, FAKE)
    monkeypatch.setenv("FAKE_NGSPICE_STARTS", str(tmp_path / "starts.txt"))
    header = tmp_path / "header.spice"
    header.write_text("* corner\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join(f".subckt {cell} a\n.ends\n" for cell in loop.KIT_CELLS))
    made = loop.Setup("tt", 10, header, netlist, tmp_path / "run", VDD)
    yield made
    loop.end_trials(made)


def starts(tmp_path):
    path = tmp_path / "starts.txt"
    return len(path.read_text().split()) if path.is_file() else 0


# clock_frequency

@pytest.mark.parametrize("frequency", [1.0e9, 0.8e9, 1.25e9])
def test_clock_frequency_of_a_steady_clock(frequency):
    print(f"clock_frequency: a steady {frequency / 1e9:g} GHz clock")
    t, clk = sine(frequency)
    assert loop.clock_frequency(t, clk, VDD) == pytest.approx(frequency, rel=1e-5)


def test_clock_frequency_skips_the_start():
    t, clk = sine(1.0e9)
    early = t < loop.OPEN_LOOP_FROM - 0.5 * NS
    clk[early] = sine(2.0e9)[1][early]
    assert loop.clock_frequency(t, clk, VDD) == pytest.approx(1.0e9, rel=1e-5)


def test_clock_frequency_needs_ten_edges():
    t, clk = sine(0.5e9)
    assert loop.clock_frequency(t, clk, VDD) is None


def test_clock_frequency_rejects_a_garbled_record():
    t, clk = sine(1.0e9)
    clk[100] = np.nan
    with pytest.raises(ValueError):
        loop.clock_frequency(t, clk, VDD)


# Open-loop deck

def test_open_loop_deck_holds_the_closed_loop_circuit(setup):
    text = loop.open_loop_deck(setup)
    circuit = loop.core_lines(setup, "open loop trials", 0)
    assert "\n".join(circuit) in text
    path, _ = loop.deck(setup, "phase", 0, 0.9, 45 * NS)
    closed = path.read_text()
    assert all(line in closed for line in circuit[1:])
    assert "xcore.xlf.nr start_level" in text and "xcore.vctrl start_level" in text
    assert ".ic v(xcore.xvco.xring.o1)=0" in text and "v(xcore.vctrl)=" not in text


# Trials through the stand-in

def test_trials_share_one_process(setup, tmp_path):
    print("ring_frequency: three trials through one stand-in process")
    for code, vctrl in ((12, 0.9), (12, 0.8), (3, 1.1)):
        expected = fake_ngspice.frequency(code, vctrl)
        assert loop.ring_frequency(setup, code, vctrl) == pytest.approx(expected, rel=1e-4)
    assert starts(tmp_path) == 1


def test_search_finds_band_and_voltage_in_one_process(setup, tmp_path):
    print("search_band and search_voltage: band 2 and its lock voltage, then the process ends")
    code, seen = loop.search_band(setup)
    assert code == 2 and {2, 3} <= set(seen) and len(seen) < 5
    vlock, frequency, kvco = loop.search_voltage(setup, code, seen[code])
    assert frequency == pytest.approx(setup.target, rel=5e-4)
    assert vlock == pytest.approx(0.9 - (0.008 / 1.008) / 0.3, abs=1e-3)
    assert kvco == pytest.approx(1.05e9 * 0.96 * 0.3, rel=1e-3)
    assert starts(tmp_path) == 1
    assert setup.open_loop is None


@pytest.mark.parametrize("target, band", [(0.9e9, 7), (0.89e9, 8)])
def test_search_keeps_bits_while_too_fast_and_takes_the_nearer_neighbour(setup, target, band):
    setup.target = target
    code, seen = loop.search_band(setup)
    assert code == band
    assert seen[7] > target > seen[8]


def bit_by_bit(frequency, target):
    """The logic's own search: keep each bit from band4 down while too fast, then the nearer neighbour."""
    code = 0
    for bit in (16, 8, 4, 2, 1):
        if frequency(code | bit) > target:
            code |= bit
    return min([c for c in (code, code + 1) if c < loop.CODES],
               key=lambda c: abs(frequency(c) - target))


def bank(f_zero, step, weights):
    """A ring whose period grows by its own weight for each band bit."""
    def frequency(code):
        return f_zero / (1 + step * sum(w for bit, w in enumerate(weights) if code >> bit & 1))
    return frequency


BANKS = [(1.2e9, 0.043, (1, 2.22, 4.31, 8.59, 17.38)), (1.05e9, 0.02, (1, 2, 4, 8, 16)),
         (1.6e9, 0.05, (1.1, 2.0, 3.8, 8.3, 16.0)), (0.95e9, 0.015, (0.9, 2.1, 4.2, 7.9, 16.5))]


@pytest.mark.parametrize("f_zero, step, weights", BANKS)
def test_search_keeps_the_band_of_the_bit_by_bit_search(monkeypatch, f_zero, step, weights):
    print(f"search_band: a bank from {f_zero / 1e9:g} GHz, every target, against the logic's search")
    frequency = bank(f_zero, step, weights)
    monkeypatch.setattr(loop, "ring_frequency", lambda setup, code, vctrl: frequency(code))
    setup = type("Setup", (), {"vdd": VDD, "open_loop": None})()
    counts = []
    for target in np.linspace(frequency(31) * 0.97, frequency(0) * 1.03, 101):
        setup.target = target
        code, seen = loop.search_band(setup)
        assert code == bit_by_bit(frequency, target)
        assert seen[code] == frequency(code)
        counts.append(len(seen))
    assert np.mean(counts) < 4.5


def test_search_fails_on_codes_out_of_order(monkeypatch):
    print("search_band: every code under 16 runs slower than code 16, which must fail")
    frequency = bank(1.2e9, 0.043, (1, 2, 4, 8, 16))
    monkeypatch.setattr(loop, "ring_frequency",
                        lambda setup, code, vctrl: frequency(code) if code >= 16 else 0.7e9)
    setup = type("Setup", (), {"vdd": VDD, "open_loop": None, "target": 0.8e9})()
    with pytest.raises(SystemExit, match="cannot stand in"):
        loop.search_band(setup)


def test_phase_run_is_a_deck_of_its_own(setup, tmp_path):
    print("held_feedback_edges: a fresh deck after the trials have ended")
    loop.ring_frequency(setup, 0, 0.9)
    edges = loop.held_feedback_edges(setup, 0, 0.9)
    assert setup.open_loop is None
    assert starts(tmp_path) == 2
    assert edges[0] > loop.PHASE_FROM
    assert np.diff(edges) == pytest.approx(1 / fake_ngspice.frequency(0, 0.9), rel=1e-4)


@pytest.mark.parametrize("fault", ["error", "short", "nodata", "exit"])
def test_a_failed_trial_fails(setup, monkeypatch, fault):
    print(f"ring_frequency: a trial whose ngspice gives {fault} fails")
    monkeypatch.setenv("FAKE_NGSPICE_FAULT", fault)
    with pytest.raises(SystemExit):
        loop.ring_frequency(setup, 12, 0.9)


def test_too_few_edges_fail(setup):
    with pytest.raises(SystemExit):
        loop.ring_frequency(setup, 31, 0.9)


# Closed-loop run length

@pytest.mark.parametrize("tail", [loop.WINDOW_LOCK, loop.WINDOW_SPUR])
def test_closed_loop_runs_the_settle_time_and_the_tail(tail):
    print(f"closed_loop_stop: the settle time and {tail} cycles after the release")
    first_ref, release = 11.5 * NS, 27 * NS
    stop = loop.closed_loop_stop(first_ref, release, 0.6e-6, tail)
    cycles = (stop - 1 * NS - first_ref) / loop.T_REF
    assert cycles == pytest.approx(round(cycles))
    assert stop - release >= 0.6e-6 + tail * loop.T_REF
    assert stop - release < 0.6e-6 + (tail + 2) * loop.T_REF


def test_lock_only_drops_ten_cycles():
    full = loop.closed_loop_stop(11.5 * NS, 27 * NS, 0.8e-6, loop.WINDOW_SPUR)
    short = loop.closed_loop_stop(11.5 * NS, 27 * NS, 0.8e-6, loop.WINDOW_LOCK)
    assert full - short == pytest.approx(10 * loop.T_REF)


def test_an_interrupted_deck_fails_before_the_first_trial(setup, monkeypatch):
    monkeypatch.setenv("FAKE_NGSPICE_FAULT", "interrupted")
    with pytest.raises(SystemExit, match="unknown subckt"):
        loop.search_band(setup)
