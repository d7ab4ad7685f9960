# Tests of the divider chain delay

import numpy as np
import pytest

from characterise import divider

VDD = 1.8
STEP = 1e-12
PERIOD = 1e-9
SPLIT, HALF, COUNT = 120e-12, 250e-12, 310e-12


def square(t, edges_up, edges_down):
    """Level from sorted lists of rising and falling edge times, starting low."""
    events = sorted([(time, VDD) for time in edges_up] + [(time, 0.0) for time in edges_down])
    v = np.zeros_like(t)
    for time, level in events:
        v[t >= time] = level
    return v


def chain(stop=40e-9, half_on_n=True):
    """Ring clock and a chain whose divide-by-2 toggles on clk_n rising (a falling ring edge)."""
    t = np.arange(0.0, stop, STEP)
    rises = np.arange(0.3e-9, stop, PERIOD)
    falls = rises + PERIOD / 2
    clk = square(t, rises, falls)
    clk_p = square(t, rises + SPLIT, falls + SPLIT)
    clk_n = square(t, falls + SPLIT, rises + SPLIT)
    trigger = (falls if half_on_n else rises) + SPLIT + HALF
    half = square(t, trigger[0::2], trigger[1::2])
    fb_up = trigger[0::10] + COUNT
    fb = square(t, fb_up, fb_up + 5 * PERIOD)
    return t, clk, clk_p, clk_n, half, fb


def test_delay_known_answer():
    print("chain_delay: known stage delays")
    delay, stages = divider.chain_delay(*chain(), VDD, 10e-9)
    assert delay == pytest.approx(SPLIT + HALF + COUNT, abs=3e-12)
    assert stages == pytest.approx((SPLIT, HALF, COUNT), abs=3e-12)


def test_delay_follows_the_causing_edge():
    delay, _ = divider.chain_delay(*chain(half_on_n=False), VDD, 10e-9)
    assert delay == pytest.approx(SPLIT + HALF + COUNT, abs=3e-12)


def test_dead_output_fails():
    t, clk, clk_p, clk_n, half, fb = chain()
    with pytest.raises(ValueError, match="fb edges"):
        divider.chain_delay(t, clk, clk_p, clk_n, half, np.zeros_like(fb), VDD, 10e-9)


def test_output_before_any_input_fails():
    with pytest.raises(ValueError, match="no input edge"):
        divider.latest_before([5e-9, 6e-9], [4e-9, 7e-9])
