# Loop bench runs and their failures

from pathlib import Path

import pytest

import loop

CASES = Path(__file__).resolve().parent / "cases"
FAKE = CASES / "fake_ngspice.py"
from conftest import ngspice_on_path

VDD = 1.8
NS = 1e-9
FIRST_REF = 11.5 * NS
RELEASE = 27 * NS
SAVE = ["v(ref)", "v(xcore.fb)", "v(out)"]


@pytest.fixture
def setup(tmp_path, monkeypatch):
    """A setup whose ngspice is the stand-in."""
    ngspice_on_path(tmp_path, monkeypatch, FAKE)
    header = tmp_path / "header.spice"
    header.write_text("* corner\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join(f".subckt {cell} a\n.ends\n" for cell in loop.KIT_CELLS))
    made = loop.Setup("tt", 10, header, netlist, tmp_path / "run", VDD)
    yield made
    loop.end_trials(made)


def closed_run(setup, settle=0.65e-6):
    ceiling = loop.closed_loop_stop(FIRST_REF, RELEASE, settle, loop.WINDOW_SPUR)
    path, data = loop.deck(setup, "closed", 12, 0.86, ceiling, ref=FIRST_REF, release=RELEASE,
                           save=SAVE)
    columns, _ = loop.simulate(setup, path, data)
    return columns, ceiling


def offsets_of(columns):
    return loop.lock_offsets(columns[:, 0], columns[:, 1], columns[:, 2], VDD, RELEASE)


# Batch runs

def test_a_batch_run_returns_its_columns(setup):
    print("simulate: a phase run that reaches its stop time")
    path, data = loop.deck(setup, "phase", 0, 0.9, loop.PHASE_STOP, save=["v(xcore.fb)"])
    columns, _ = loop.simulate(setup, path, data)
    assert columns.shape[1] == 2
    assert columns[-1, 0] == pytest.approx(loop.PHASE_STOP)


@pytest.mark.parametrize("fault, message", [("abort", "Timestep too small"),
                                            ("short", "before the run's stop"),
                                            ("error", "Error"),
                                            ("nodata", "ngspice failed")])
def test_a_batch_run_that_stopped_short_fails(setup, monkeypatch, fault, message):
    print(f"simulate: a batch run whose ngspice gives {fault} fails")
    monkeypatch.setenv("FAKE_NGSPICE_FAULT", fault)
    path, data = loop.deck(setup, "phase", 0, 0.9, loop.PHASE_STOP, save=["v(xcore.fb)"])
    with pytest.raises(SystemExit, match=message):
        loop.simulate(setup, path, data)


def test_an_aborted_log_fails_a_batch_run_even_with_whole_data(setup, tmp_path, monkeypatch):
    print("simulate: an abort in the log fails although the data reach the stop time")
    path, data = loop.deck(setup, "phase", 0, 0.9, loop.PHASE_STOP, save=["v(xcore.fb)"])
    loop.simulate(setup, path, data)
    kept = data.read_text()
    shim = tmp_path / "bin" / "ngspice"
    shim.write_text(f"#!/bin/sh\ncat > /dev/null <<'DATA'\nDATA\nprintf '%s' '{kept}' > {data}\n"
                    "echo 'doAnalyses: TRAN:  Timestep too small; time = 3.1e-08'\n"
                    "echo 'tran simulation(s) aborted'\n")
    with pytest.raises(SystemExit, match="Timestep too small"):
        loop.simulate(setup, path, data)


def test_a_deck_with_a_stop_condition_may_end_early(setup):
    print("simulate: a deck that ends on a stop condition is not held to its stop time")
    path, data = loop.deck(setup, "phase", 0, 0.9, loop.PHASE_STOP, save=["v(xcore.fb)"])
    text = path.read_text().replace("tran ", "stop when time > 20n\ntran ", 1)
    path.write_text(text)
    columns, _ = loop.simulate(setup, path, data)
    assert columns[-1, 0] == pytest.approx(20 * NS)


def test_the_stop_time_comes_from_the_transient_line():
    assert loop.deck_stop("* t\n.control\ntran 1p 3.5e-08 0 1p\n.endc\n") == (3.5e-8, False)
    assert loop.deck_stop("stop when v(a) > 0.9\n tran 1p 2u\n") == (pytest.approx(2e-6), True)
    assert loop.spice_number("1.5meg") == pytest.approx(1.5e6)
    assert loop.spice_number("45ns") == pytest.approx(45e-9)
    with pytest.raises(SystemExit):
        loop.deck_stop("* no transient\n")


# Open-loop trials

@pytest.mark.parametrize("fault", ["abort", "short"])
def test_an_aborted_or_short_trial_fails(setup, monkeypatch, fault):
    print(f"ring_frequency: a trial whose ngspice gives {fault} fails")
    monkeypatch.setenv("FAKE_NGSPICE_FAULT", fault)
    with pytest.raises(SystemExit, match="Timestep too small|before the run's stop"):
        loop.ring_frequency(setup, 12, 0.9)


# Closed-loop run

def test_the_closed_loop_runs_to_its_stop_time(setup):
    print("closed loop: the run reaches the settle time and the spur window")
    columns, ceiling = closed_run(setup)
    assert columns[-1, 0] == pytest.approx(ceiling)
    assert columns.shape[1] == len(SAVE) + 1
    times, offsets = offsets_of(columns)
    assert loop.measure.lock_decision(offsets, window=loop.WINDOW_LOCK) == 1


@pytest.mark.parametrize("fault", ["abort", "short", "error"])
def test_a_closed_loop_that_stopped_short_fails(setup, monkeypatch, fault):
    print(f"closed loop: a run whose ngspice gives {fault} fails")
    monkeypatch.setenv("FAKE_NGSPICE_FAULT", fault)
    with pytest.raises(SystemExit):
        closed_run(setup)
