"""The CI's CPU table reads each run's cpu_minutes line and fails on a run it cannot read."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import cpu_table  # noqa: E402


def write_run(root, relative, text):
    folder = root / relative
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)


def test_sums_by_bench_and_fault(tmp_path):
    write_run(tmp_path, "pll/spec/loop/tt", "locked = 1\ncpu_minutes = 10.5\n")
    write_run(tmp_path, "pll/spec/loop/ss", "cpu_minutes = 1\nlocked = 1\ncpu_minutes = 9.5\n")
    write_run(tmp_path, "pll/faults/swap/run/spec/vco/tt", "cpu_minutes = 2.0\n")
    rows, total = cpu_table.table(tmp_path)
    assert total == pytest.approx(22.0)
    assert rows[0][:5] == ("pll", "spec", "loop", 2, 20.0)
    assert rows[0][5] == pytest.approx(10.5)
    assert rows[1][:4] == ("pll", "fault swap", "vco", 1)


def test_a_run_without_its_time_fails(tmp_path):
    write_run(tmp_path, "pll/spec/loop/tt", "cpu_minutes = 10.5\n")
    write_run(tmp_path, "pll/spec/duty/tt_sample_1", "duty_pct = 50\n")
    with pytest.raises(ValueError, match="without a readable CPU time"):
        cpu_table.table(tmp_path)
    assert cpu_table.main([str(tmp_path)]) == 1


def test_no_runs_fails(tmp_path):
    with pytest.raises(ValueError, match="no run folders"):
        cpu_table.table(tmp_path)


def test_a_bench_prints_its_time_when_it_fails(tmp_path):
    import subprocess
    script = ("import sys; sys.path.insert(0, 'benches'); import environment; "
              "environment.report_cpu_time(); raise SystemExit('bench: failed')")
    result = subprocess.run([sys.executable, "-c", script], capture_output=True, text=True,
                            cwd=Path(__file__).resolve().parents[1])
    assert result.returncode == 1
    assert cpu_table.LINE.match(result.stdout.strip().splitlines()[-1])
