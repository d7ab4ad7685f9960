# Tests of the loop filter fit

import numpy as np
import pytest

from characterise import filter as loop_filter

R, C1, C2 = 15e3, 16e-12, 0.36e-12
FREQUENCY = np.logspace(4, np.log10(2e8), 87)


def test_fit_recovers_r_c1_c2():
    print("fit_filter: synthetic admittance back to R, C1 and C2")
    y = loop_filter.admittance(FREQUENCY, R, C1, C2)
    result = loop_filter.fit_filter(FREQUENCY, y)
    assert result["r_ohm"] == pytest.approx(R, rel=0.01)
    assert result["c1_f"] == pytest.approx(C1, rel=0.01)
    assert result["c2_f"] == pytest.approx(C2, rel=0.01)
    assert result["fit_error"] < 1e-3


def test_fit_with_a_leak_and_other_values():
    y = loop_filter.admittance(FREQUENCY, 18e3, 12e-12, 0.5e-12, 2e-9)
    result = loop_filter.fit_filter(FREQUENCY, y)
    assert result["r_ohm"] == pytest.approx(18e3, rel=0.01)
    assert result["c1_f"] == pytest.approx(12e-12, rel=0.01)
    assert result["c2_f"] == pytest.approx(0.5e-12, rel=0.01)


def test_pure_capacitor_fails():
    y = 2j * np.pi * FREQUENCY * 1e-12
    with pytest.raises(ValueError):
        loop_filter.fit_filter(FREQUENCY, y)


def test_sweep_that_misses_the_zero_fails():
    frequency = np.logspace(6, 8, 41)
    with pytest.raises(ValueError, match="bracket"):
        loop_filter.fit_filter(frequency, loop_filter.admittance(frequency, R, C1, C2))


def test_missing_values_fail():
    y = loop_filter.admittance(FREQUENCY, R, C1, C2)
    y[10] = np.nan
    with pytest.raises(ValueError, match="missing"):
        loop_filter.fit_filter(FREQUENCY, y)
    with pytest.raises(ValueError):
        loop_filter.fit_filter(FREQUENCY[:5], y[:5])
