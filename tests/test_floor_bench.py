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
    with pytest.raises(ValueError, match="before the stop time"):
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
