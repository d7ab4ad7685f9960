# Tests of the PFD reset pulse measurement

import numpy as np
import pytest

from characterise import pfd

VDD = 1.8
STEP = 1e-12
PERIOD = 10e-9


def pulses(starts, width, stop=40e-9):
    t = np.arange(0.0, stop, STEP)
    v = np.zeros_like(t)
    for start in starts:
        v[(t >= start) & (t < start + width)] = VDD
    return t, v


def test_width_known_answer():
    print("reset_width: both requests high for 300 ps")
    starts = [5e-9 + k * PERIOD for k in range(4)]
    t, up = pulses(starts, 300e-12)
    _, down = pulses(starts, 300e-12)
    assert pfd.reset_width(t, up, down, VDD, 0.0, 4) == pytest.approx(300e-12, abs=2e-12)


def test_overlap_is_the_shorter_request_either_way():
    starts = [5e-9 + k * PERIOD for k in range(4)]
    t, early = pulses(starts, 700e-12)
    _, late = pulses([s + 400e-12 for s in starts], 300e-12)
    assert pfd.reset_width(t, early, late, VDD, 0.0, 4) == pytest.approx(300e-12, abs=2e-12)
    assert pfd.reset_width(t, late, early, VDD, 0.0, 4) == pytest.approx(300e-12, abs=2e-12)


def test_skips_cycles_before_t_from():
    starts = [5e-9 + k * PERIOD for k in range(4)]
    t, up = pulses(starts, 500e-12)
    _, down = pulses(starts, 500e-12)
    assert pfd.reset_width(t, up, down, VDD, 10e-9, 3) == pytest.approx(500e-12, abs=2e-12)


def test_missing_pulse_fails():
    t, up = pulses([5e-9, 15e-9, 25e-9, 35e-9], 300e-12)
    _, down = pulses([5e-9, 15e-9, 35e-9], 300e-12)
    with pytest.raises(ValueError, match="3 pulses"):
        pfd.reset_width(t, up, down, VDD, 0.0, 4)


def test_dead_request_fails():
    t, up = pulses([5e-9, 15e-9], 300e-12)
    with pytest.raises(ValueError, match="0 pulses"):
        pfd.reset_width(t, up, np.zeros_like(up), VDD, 0.0, 2)


def test_uneven_pulses_fail():
    t, short = pulses([5e-9], 300e-12)
    _, wide = pulses([15e-9], 600e-12)
    both = np.maximum(short, wide)
    with pytest.raises(ValueError, match="vary"):
        pfd.reset_width(t, both, both, VDD, 0.0, 2)
