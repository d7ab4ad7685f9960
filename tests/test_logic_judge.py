"""Tests of the logic bench's judgement of band choice and lock."""
import math
import sys
from pathlib import Path

import pytest

sys.path.append(str(Path(__file__).resolve().parents[1] / "benches" / "logic"))
import judge  # noqa: E402
from model.parameters import Ring  # noqa: E402


def flat_ring(frequencies):
    """Bands that run at one frequency each, whatever vctrl."""
    points = []
    for code, frequency in enumerate(frequencies):
        points += [[code, 0.45, frequency], [code, 1.35, frequency]]
    return Ring(points)


def test_counts_of_a_known_ring():
    print("counting a ring at 1.0 and 0.5 GHz")
    ring = flat_ring([1.0e9, 0.5e9])
    counts = judge.expected_counts(ring, 10, 0.9, 100e6)
    assert counts[0] == pytest.approx(64.0)
    assert counts[1] == pytest.approx(32.0)
    assert judge.expected_counts(ring, 8, 0.9, 100e6)[0] == pytest.approx(80.0)
    assert judge.expected_counts(ring, 10, 0.9, 100e6, ring_scale=1.5)[1] == pytest.approx(48.0)


def test_counts_refuse_a_bad_ratio():
    with pytest.raises(ValueError):
        judge.expected_counts(flat_ring([1e9]), 0, 0.9, 100e6)


def test_choice_in_both_orders():
    print("judging the nearer code first and second")
    counts = {0: 66.5, 1: 63.8}
    assert judge.choice_excess(1, counts) == pytest.approx(0.0)
    assert judge.choice_excess(0, counts) == pytest.approx(2.3)
    assert judge.choice_is_right(1, counts)
    assert not judge.choice_is_right(0, counts)
    swapped = {0: 64.2, 1: 61.5}
    assert judge.choice_is_right(0, swapped)
    assert not judge.choice_is_right(1, swapped)


def test_choice_within_a_count_of_the_best():
    counts = {4: 65.2, 5: 63.1}
    assert judge.choice_is_right(4, counts)
    assert judge.choice_is_right(5, counts)


def test_choice_far_off_fails():
    counts = {code: 64.0 * 0.96 ** code for code in range(32)}
    assert judge.choice_is_right(0, counts)
    assert not judge.choice_is_right(31, counts)


def test_choice_of_an_unknown_code_fails():
    with pytest.raises(ValueError):
        judge.choice_excess(7, {0: 64.0})


def test_phase_settled_reads_the_last_cycles():
    print("judging offsets that settle and that slip")
    settled = [2e-9, 1e-9, 0.5e-9] + [20e-12, -30e-12] * 10
    assert judge.phase_settled(settled, 100e-12, 20)
    assert not judge.phase_settled(settled, 100e-12, 22)
    slipping = [20e-12] * 19 + [-150e-12]
    assert not judge.phase_settled(slipping, 100e-12, 20)
    assert not judge.phase_settled(list(reversed(slipping)), 100e-12, 20)


def test_phase_settled_needs_enough_offsets():
    with pytest.raises(ValueError):
        judge.phase_settled([10e-12] * 5, 100e-12, 20)
    with pytest.raises(ValueError):
        judge.phase_settled([10e-12] * 19 + [None], 100e-12, 20)
    with pytest.raises(ValueError):
        judge.phase_settled([10e-12] * 19 + [math.nan], 100e-12, 20)
