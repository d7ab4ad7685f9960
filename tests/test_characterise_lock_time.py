# Tests of reading the lock time from the logic bench

import importlib.util
from pathlib import Path

import pytest

# Load the bench by path, because its name is also that of the model package
SPEC = importlib.util.spec_from_file_location(
    "model_bench", Path(__file__).resolve().parents[1] / "benches" / "model.py")
model_bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(model_bench)


def test_lock_time_known_answer():
    print("parse_lock_time: a lock time and no lock")
    assert model_bench.parse_lock_time("lock time: running\nlock_time_us = 6.25\n") == pytest.approx(6.25)
    assert model_bench.parse_lock_time("lock_declared = 1\nlock_time_us = 4.5") == pytest.approx(4.5)
    assert model_bench.parse_lock_time("lock_declared = 0\n") is None


def test_garbled_or_missing_fails():
    with pytest.raises(ValueError):
        model_bench.parse_lock_time("lock_time_us = soon\n")
    with pytest.raises(ValueError):
        model_bench.parse_lock_time("")
    with pytest.raises(ValueError):
        model_bench.parse_lock_time("lock_time_us = -3\n")
    with pytest.raises(ValueError):
        model_bench.parse_lock_time("lock_declared = 0\nlock_time_us = 5\n")
