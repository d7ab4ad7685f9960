"""Tests of the flow bench's report reading."""
import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_run)


def reports_folder(folder, checks="flow_checks.rpt", drc=None):
    """A reports folder as the flow leaves it, from the cases."""
    shutil.copy(CASES / checks, folder / "flow_checks.rpt")
    if drc is None:
        (folder / "5_route_drc.rpt").write_text("")
    else:
        shutil.copy(CASES / drc, folder / "5_route_drc.rpt")
    return folder


def test_clean_run(tmp_path):
    print("reading the checks of a clean run")
    result = flow_run.figures(reports_folder(tmp_path))
    assert result["setup_slack_ns"] == pytest.approx(0.8683, abs=1e-4)
    assert result["hold_slack_ns"] == pytest.approx(0.1043, abs=1e-4)
    assert result["violations"] == 0
    assert result["setup_slack_fast_ns"] == pytest.approx(1.5947, abs=1e-4)
    assert result["hold_slack_slow_ns"] == pytest.approx(0.3776, abs=1e-4)
    assert result["cells"] == 1327


def test_failing_run(tmp_path):
    print("reading the checks of a run with misses and violations")
    result = flow_run.figures(reports_folder(tmp_path, "flow_checks_failing.rpt", "flow_drc.rpt"))
    assert result["setup_slack_ns"] == pytest.approx(-0.2150, abs=1e-4)
    assert result["hold_slack_ns"] == pytest.approx(-0.0310, abs=1e-4)
    assert result["drc_violations"] == 3
    assert result["violations"] == 3 + 1 + 2


def test_worst_corner_in_both_orders():
    print("picking the worst corner whichever comes first")
    slow_worse = {("setup", "slow"): 0.30, ("setup", "fast"): 1.20,
                  ("hold", "slow"): 0.25, ("hold", "fast"): 0.05}
    fast_worse = {("setup", "slow"): 1.20, ("setup", "fast"): 0.30,
                  ("hold", "slow"): 0.05, ("hold", "fast"): 0.25}
    for slacks in (slow_worse, fast_worse):
        worst = flow_run.worst_slacks(slacks)
        assert worst["setup"] == pytest.approx(0.30)
        assert worst["hold"] == pytest.approx(0.05)


def test_report_order_does_not_matter():
    lines = (CASES / "flow_checks.rpt").read_text().splitlines()
    forward = flow_run.worst_slacks(flow_run.read_checks("\n".join(lines))[0])
    backward = flow_run.worst_slacks(flow_run.read_checks("\n".join(reversed(lines)))[0])
    assert forward == backward


@pytest.mark.parametrize("missing", ["flow_checks.rpt", "5_route_drc.rpt"])
def test_missing_report_fails(tmp_path, missing):
    print(f"leaving out {missing}")
    folder = reports_folder(tmp_path, drc="flow_drc.rpt")
    (folder / missing).unlink()
    with pytest.raises(flow_run.ReportError):
        flow_run.figures(folder)


@pytest.mark.parametrize("change", [
    ("slack hold fast 0.1043", "slack hold fast"),
    ("slack hold fast 0.1043", ""),
    ("slack setup slow 0.8683", "slack setup slow INF"),
    ("antenna_nets 0", "antenna_nets"),
    ("unrouted_nets 0", "unrouted_nets 0.5"),
    ("cells 1327", "cells 1327\nError: report ended early"),
])
def test_garbled_checks_fail(change):
    print(f"garbling the checks report: {change[1]!r}")
    text = (CASES / "flow_checks.rpt").read_text()
    assert change[0] in text
    with pytest.raises(flow_run.ReportError):
        flow_run.read_checks(text.replace(change[0], change[1]))


def test_garbled_drc_report_fails():
    with pytest.raises(flow_run.ReportError):
        flow_run.count_drc("[ERROR DRT-0206] checkConnectivity error.\n")
    assert flow_run.count_drc("") == 0
    assert flow_run.count_drc((CASES / "flow_drc.rpt").read_text()) == 3
