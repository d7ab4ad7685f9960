"""Tests of the logic bench's results, reset test, lock time and planted slips."""
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

import logic
from model.parameters import Ring

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
sys.path.append(str(ROOT / "benches" / "logic"))
import inputs  # noqa: E402

RESULTS = """<testsuites><testsuite name="all">
<testcase name="cold_start_typical_10" classname="cases"/>
<testcase name="write_five" classname="cases"><failure message="locked stayed up"/></testcase>
<testcase name="registers" classname="cases"><error message="crash"/></testcase>
</testsuite></testsuites>
"""


def patched_rtl(folder, patch):
    """Copy rtl/ under folder and apply a planted slip to the copy."""
    shutil.copytree(ROOT / "rtl", folder / "rtl")
    with open(CASES / patch) as text:
        subprocess.run(["patch", "-p1", "-s", "-d", str(folder)], stdin=text, check=True)
    return folder / "rtl"


def test_case_results(tmp_path):
    print("reading passed, failed, crashed and missing cases")
    path = tmp_path / "cases.xml"
    path.write_text(RESULTS)
    outcome = logic.case_results(path, ["cold_start_typical_10", "write_five", "registers", "band_override"])
    assert outcome == {"cold_start_typical_10": True, "write_five": False,
                       "registers": False, "band_override": False}


def test_case_results_without_a_file(tmp_path):
    outcome = logic.case_results(tmp_path / "missing.xml", ["registers"])
    assert outcome == {"registers": False}


def test_parse_unknown():
    assert logic.parse_unknown("samples = 10\nunknown_outputs = 3\nreset test done\n") == 3
    assert logic.parse_unknown("unknown_outputs = 0\nreset test done\n") == 0


@pytest.mark.parametrize("text", ["", "unknown_outputs = 0\n", "unknown_outputs = x\nreset test done\n",
                                  "unknown_outputs = 1\nunknown_outputs = 0\nreset test done\n"])
def test_parse_unknown_refuses_garbled_output(text):
    with pytest.raises(ValueError):
        logic.parse_unknown(text)


def test_reset_test_passes_the_logic(tmp_path):
    print("running the reset test on rtl/")
    assert logic.reset_test(tmp_path) == 0


def test_reset_test_sees_an_undriven_output(tmp_path):
    print("running the reset test on a copy with cal_fail left undriven")
    rtl = patched_rtl(tmp_path, "logic_undriven.patch")
    run = tmp_path / "run"
    run.mkdir()
    assert logic.reset_test(run, rtl) > 1000


def cold_start(folder, rtl):
    runner = logic.build(folder, rtl)
    results = logic.run_cocotb(runner, folder, "cases", testcase=["cold_start_typical_10"])
    return logic.case_results(results, ["cold_start_typical_10"])["cold_start_typical_10"]


def test_bench_sees_a_search_that_keeps_a_slow_bit(tmp_path):
    print("running one cold start on rtl/, then on a copy whose search keeps a bit when the ring is too slow")
    assert cold_start(tmp_path / "good", ROOT / "rtl")
    assert not cold_start(tmp_path / "slip", patched_rtl(tmp_path, "logic_search_slip.patch"))


def lock_time_of(tmp_path, scale):
    params = inputs.bench_parameters("typical")
    params.ring = Ring([[code, vctrl, scale * frequency] for code, vctrl, frequency in params.ring.points])
    path = tmp_path / f"params_{scale}.json"
    params.to_json(path)
    return logic.lock_time(tmp_path / f"run_{scale}", path, 10)


def test_lock_time_of_a_ring_that_locks(tmp_path):
    print("timing lock from reset on the typical ring")
    name, value = lock_time_of(tmp_path, 1.0).split(" = ")
    assert name == "lock_time_us"
    assert 3.0 < float(value) < 10.0


def test_lock_time_of_a_ring_that_cannot_lock(tmp_path):
    fastest = max(frequency for _, _, frequency in inputs.bench_parameters("typical").ring.points)
    scale = 0.95e9 / fastest
    print(f"timing lock from reset on the typical ring at {scale:.3f} times its frequency, "
          "whose fastest band tops out at 0.95 GHz")
    assert lock_time_of(tmp_path, scale) == "lock_declared = 0"


def test_lock_time_without_parameters(tmp_path):
    with pytest.raises(SystemExit):
        logic.lock_time(tmp_path / "run", tmp_path / "missing.json", 10)
