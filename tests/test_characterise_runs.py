# Tests of the characterisation runs that stop short

from pathlib import Path

import numpy as np
import pytest

import characterise
from characterise import divider, filter as loop_filter, pfd, preset, pump
from conftest import ngspice_on_path  # noqa: E402

FAKE = Path(__file__).resolve().parent / "cases" / "model_fake_ngspice.py"
ABORTED = "doAnalyses: TRAN:  Timestep too small; time = 2.1e-08, timestep = 1.25e-20: cause unrecorded.\n" \
          "tran simulation(s) aborted\n"


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    """A stand-in ngspice on PATH, and the files of a corner with the kit's cells in its header."""
    ngspice_on_path(tmp_path, monkeypatch, FAKE)
    data = tmp_path / "data"
    data.mkdir()
    monkeypatch.setenv("MODEL_FAKE_DATA", str(data))
    log = tmp_path / "fake.log"
    log.write_text("Circuit: * characterisation\n")
    monkeypatch.setenv("MODEL_FAKE_LOG", str(log))
    header, cells = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text(".lib sky130.lib.spice tt\n.include sky130_fd_sc_hd.spice\n")
    cells.write_text("")
    return {"data": data, "log": log, "header": header, "cells": cells, "run": tmp_path / "run"}


def write_run(path, stop, columns, points=200):
    """A wrdata file of the given column count from 0 to stop."""
    t = np.linspace(0, stop, points)
    rows = np.column_stack([t] + [np.sin(t * (index + 1) / stop) for index in range(columns - 1)])
    np.savetxt(path, rows)


# simulate and read_run

def test_simulate_passes_a_clean_log(fake_ngspice):
    print("simulate: a clean log is returned")
    output = characterise.simulate(fake_ngspice["run"], "deck", ["* deck", ".end"])
    assert "Circuit" in output


@pytest.mark.parametrize("line", ["Warning: Timestep too small at 1e-9", "tran simulation(s) aborted",
                                  "Error: no such vector v(out)", "simulation interrupted"])
def test_simulate_fails_on_an_abort(fake_ngspice, line):
    print(f"simulate: fails on {line!r}")
    fake_ngspice["log"].write_text(f"Circuit: * characterisation\n{line}\n")
    with pytest.raises(RuntimeError, match="ngspice reported"):
        characterise.simulate(fake_ngspice["run"], "deck", ["* deck", ".end"])


def test_read_run_needs_the_stop_time(tmp_path):
    print("read_run: a file that reaches the stop passes, a short one fails")
    write_run(tmp_path / "full.txt", 45e-9, 3)
    assert characterise.read_run(tmp_path / "full.txt", 45e-9, "full")[-1, 0] == pytest.approx(45e-9)
    write_run(tmp_path / "short.txt", 30e-9, 3)
    with pytest.raises(ValueError, match="before the run's stop"):
        characterise.read_run(tmp_path / "short.txt", 45e-9, "short")


# Each reader on a clean run, an aborted log and a short file

def pump_files(folder, stop):
    for code, direction, _ in pump.states():
        t = np.linspace(0, stop, 400)
        vctrl = np.interp(t, [0, pump.RAMP_START_S, pump.RAMP_START_S + pump.RAMP_S],
                          [pump.SWEEP_MARGIN_V, pump.SWEEP_MARGIN_V, 1.8 - pump.SWEEP_MARGIN_V])
        current = (1 if direction == "up" else -1) * 50e-6 * np.ones_like(t)
        np.savetxt(folder / f"sweep_{code}_{direction}.txt", np.column_stack([t, vctrl, current]))


def pump_log(fake):
    lines = ["Circuit: * Pump currents"]
    for code in range(pump.TRIM_CODES):
        lines += [f"pump trim {code} up {70e-6 - 8e-6 * code:.6e}",
                  f"pump trim {code} down {-70e-6 + 8e-6 * code:.6e}"]
    return "\n".join(lines) + "\n"


def run_pump(fake, monkeypatch):
    monkeypatch.setattr(pump, "window", lambda *args, **kwargs: (0.3, 1.5))
    return pump.measure(fake["header"], fake["cells"], fake["run"], "tt", 1.8, log=lambda text: None)


def run_pfd(fake, monkeypatch):
    monkeypatch.setattr(pfd, "reset_width", lambda *args: 500e-12)
    return pfd.measure(fake["header"], fake["cells"], fake["run"], "tt", 1.8, log=lambda text: None)


def run_divider(fake, monkeypatch):
    monkeypatch.setattr(divider, "chain_delay", lambda *args: (700e-12, (100e-12, 200e-12, 400e-12)))
    return divider.measure(fake["header"], fake["cells"], fake["run"], "tt", 1.8, log=lambda text: None)


def run_preset(fake, monkeypatch):
    monkeypatch.setattr(preset, "time_constant", lambda *args: 25e-9)
    return preset.measure(fake["header"], fake["cells"], fake["run"], "tt", 1.8, (0.3, 1.5),
                          log=lambda text: None)


def run_filter(fake, monkeypatch):
    monkeypatch.setattr(loop_filter, "fit_filter", lambda frequency, y: {
        "r_ohm": 15e3, "c1_f": 20e-12, "c2_f": 1e-12, "g_s": 0.0, "fit_error": 0.01})
    return loop_filter.measure(fake["header"], fake["cells"], fake["run"], "tt", 1.8, 12,
                               log=lambda text: None)


def pfd_files(folder, stop):
    write_run(folder / "pfd.txt", stop, 3)


def divider_files(folder, stop):
    for index in range(len(divider.CASES)):
        write_run(folder / f"divider{index}.txt", stop, 6)


def preset_files(folder, stop):
    write_run(folder / "preset.txt", stop, 4)


def filter_files(folder, stop):
    frequency = np.logspace(np.log10(loop_filter.F_START), np.log10(stop), 80)
    np.savetxt(folder / "filter.txt", np.column_stack([frequency, 1e-6 * np.ones_like(frequency),
                                                       frequency * 1e-11]))


READERS = {
    "pump": (run_pump, pump_files, pump.RAMP_START_S + pump.RAMP_S),
    "pfd": (run_pfd, pfd_files, (pfd.CYCLES + 0.5) / pfd.F_REF),
    "divider": (run_divider, divider_files, divider.SETTLE + divider.CYCLES / divider.F_REF),
    "preset": (run_preset, preset_files, preset.STOP),
    "filter": (run_filter, filter_files, loop_filter.F_STOP),
}


def prepare(fake, name, stop_share=1.0, log_tail=""):
    _, files, stop = READERS[name]
    files(fake["data"], stop * stop_share)
    log = pump_log(fake) if name == "pump" else "Circuit: * characterisation\n"
    fake["log"].write_text(log + log_tail)


@pytest.mark.parametrize("name", sorted(READERS))
def test_reader_passes_a_whole_run(fake_ngspice, monkeypatch, name):
    print(f"{name}: a clean log and data up to the stop time pass")
    prepare(fake_ngspice, name)
    assert READERS[name][0](fake_ngspice, monkeypatch)


@pytest.mark.parametrize("name", sorted(READERS))
def test_reader_fails_on_an_aborted_log(fake_ngspice, monkeypatch, name):
    print(f"{name}: an aborted run fails, although its data reach the stop time")
    prepare(fake_ngspice, name, log_tail=ABORTED)
    with pytest.raises(RuntimeError, match="Timestep too small|aborted"):
        READERS[name][0](fake_ngspice, monkeypatch)


@pytest.mark.parametrize("name", sorted(READERS))
def test_reader_fails_on_a_short_file(fake_ngspice, monkeypatch, name):
    print(f"{name}: data that end at 70 % of the stop time fail")
    prepare(fake_ngspice, name, stop_share=0.7)
    with pytest.raises(ValueError, match="before the run's stop"):
        READERS[name][0](fake_ngspice, monkeypatch)
