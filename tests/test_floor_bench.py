# Tests of the ring floor bench measurements

import numpy as np
import pytest

import floor

VDD = 1.8
NS = 1e-9


# Signal helpers

def run_data(frequency, t_stop, p_offset=0.0, n_offset=0.0, p_slope=0.0, step=5e-12):
    """Columns [t, clk, pf, pff, nf, nff] of a steady ring with fixed floor offsets."""
    t = np.arange(0.0, t_stop, step)
    clk = np.where((t * frequency) % 1.0 >= 0.5, VDD, 0.0)
    pf = np.full(t.shape, 1.05)
    nf = np.full(t.shape, 0.55)
    return np.column_stack([t, clk, pf, pf + p_offset + p_slope * t, nf, nf + n_offset])


# frequency_change_pct

def test_change_known_answer_and_sign():
    print("frequency_change_pct: 1.0 to 0.95 GHz and back")
    assert floor.frequency_change_pct(1.0e9, 0.95e9) == pytest.approx(-5.0)
    assert floor.frequency_change_pct(0.95e9, 1.0e9) == pytest.approx(100 * (1 / 0.95 - 1))


def test_change_rejects_missing_frequency():
    for search, settled in ((0.0, 1e9), (1e9, float("nan")), (-1e9, 1e9)):
        with pytest.raises(ValueError, match="not a positive number"):
            floor.frequency_change_pct(search, settled)


# floor_state

def test_state_known_frequency_and_offsets():
    print("floor_state: 1.2 GHz ring, pff 3 mV above pf, nff 2 mV below nf")
    t_stop = 40 * NS
    frequency, offsets = floor.floor_state(run_data(1.2e9, t_stop, 3e-3, -2e-3), VDD, t_stop)
    assert frequency == pytest.approx(1.2e9, rel=1e-3)
    assert offsets["p"] == pytest.approx((3e-3, 3e-3), abs=1e-9)
    assert offsets["n"] == pytest.approx((-2e-3, -2e-3), abs=1e-9)


def test_state_sees_a_moving_floor():
    t_stop = 40 * NS
    _, offsets = floor.floor_state(run_data(1.0e9, t_stop, p_slope=1e5), VDD, t_stop)
    early, late = offsets["p"]
    assert late - early == pytest.approx(1e5 * 0.8 * 30 * NS, rel=0.05)


def test_state_rejects_a_short_run():
    t_stop = 40 * NS
    data = run_data(1.0e9, t_stop)
    with pytest.raises(ValueError, match="before the run.s stop"):
        floor.floor_state(data[: data.shape[0] // 2], VDD, t_stop)


def test_state_rejects_missing_columns():
    t_stop = 40 * NS
    with pytest.raises(ValueError, match="shape"):
        floor.floor_state(run_data(1.0e9, t_stop)[:, :4], VDD, t_stop)


def test_state_rejects_too_few_cycles():
    t_stop = 20 * NS
    with pytest.raises(ValueError, match="rising edges"):
        floor.floor_state(run_data(1.0e9, t_stop), VDD, t_stop)


# Deck output

def test_probe_line_read():
    assert floor.probe("Note: x\nprobe 1.8e-11 4.1e-08\nstate search done\n") == (1.8e-11, 4.1e-08)


def test_probe_missing_or_garbled_fails():
    for output in ("probe failed\n", "probe 1e-11 abc\n", "probe 1e-11 1e-12\n"):
        with pytest.raises(RuntimeError):
            floor.probe(output)


def test_abort_messages_fail():
    for line in ("doAnalyses: TRAN:  Timestep too small; time = 1.2e-08",
                 "tran simulation(s) aborted",
                 "Error: no such vector v(xvco.pff)",
                 "ngspice interrupted"):
        assert floor.FAILURE.match(line), line
    assert not floor.FAILURE.match("Note: Starting dynamic gmin stepping")


# read_states

PROBE_LINE = "probe 1.8e-11 4.0e-08"


def write_states(folder, t_stop, search_stop=None):
    np.savetxt(folder / "search.txt", run_data(1.0e9, search_stop or t_stop))
    np.savetxt(folder / "settled.txt", run_data(0.99e9, t_stop))


def finished_output(*extra):
    return "\n".join([PROBE_LINE, *extra, "state search done", "state settled done", ""])


def test_read_states_passes_a_whole_run(tmp_path):
    print("read_states: both states reach 40 ns")
    write_states(tmp_path, 40 * NS)
    results = floor.read_states(finished_output(), tmp_path, VDD)
    assert results["search"][0] == pytest.approx(1.0e9, rel=1e-3)
    assert results["settled"][0] == pytest.approx(0.99e9, rel=1e-3)


def test_read_states_fails_an_aborted_log(tmp_path):
    print("read_states: ngspice aborted the settled run")
    write_states(tmp_path, 40 * NS)
    for line in ("doAnalyses: TRAN:  Timestep too small; time = 2.1e-08, timestep = 1.25e-22",
                 "tran simulation(s) aborted"):
        with pytest.raises(ValueError, match="stopped short"):
            floor.read_states(finished_output(line), tmp_path, VDD)


def test_read_states_fails_a_short_data_file(tmp_path):
    print("read_states: the search run's data end at 30 of 40 ns")
    write_states(tmp_path, 40 * NS, search_stop=30 * NS)
    with pytest.raises(ValueError, match="before the run's stop"):
        floor.read_states(finished_output(), tmp_path, VDD)
