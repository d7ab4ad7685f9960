"""Crossing runs and their table."""
import json
from pathlib import Path

import pytest

import crossings

CASES = Path(__file__).resolve().parent / "cases"

LIMITS = """
[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[spec]]
name = "phase_margin"
figure = "model.phase_margin_deg"
min = 55
about = "least phase margin over every band and both divide ratios"

[[spec]]
name = "loop_bandwidth"
figure = "model.bandwidth_mhz"
min = 4.0
max = 6.0
corners = ["tt"]
about = "open-loop unity-gain frequency at 1.0 GHz output"

[[spec]]
name = "pump_mismatch"
figure = "cp.mismatch_pct"
max = 5
samples = 20
about = "up and down current mismatch at mid-rail over mismatch samples"
"""

CONFIG = """
include = "limits.toml"

[[corner]]
name = "slow_cold"
process = "ss"
vdd = 1.71
temp = -40
res = "high"
cap = "high"

[[corner]]
name = "ff_high_rc"
process = "ff"
vdd = 1.89
temp = -40
res = "high"
cap = "high"

[[bench]]
name = "bias"
command = ".venv/bin/python benches/bias.py"

[[bench]]
name = "model"
command = ".venv/bin/python benches/model.py"

[[bench]]
name = "cp"
command = ".venv/bin/python benches/cp.py"

[[bench]]
name = "bypass"
command = ".venv/bin/python benches/bypass.py"
"""


@pytest.fixture
def project(tmp_path):
    (tmp_path / "limits.toml").write_text(LIMITS)
    (tmp_path / "crossings.toml").write_text(CONFIG)
    (tmp_path / "benches").mkdir()
    for name in ("bias", "model", "cp", "bypass"):
        (tmp_path / "benches" / f"{name}.py").write_text("")
    return tmp_path


def test_config_adds_up_its_includes(project):
    print("reading a configuration with one include")
    config = crossings.read_config("crossings.toml", project)
    assert set(config["corners"]) == {"tt", "slow_cold", "ff_high_rc"}
    assert set(config["benches"]) == {"bias", "model", "cp", "bypass"}
    assert [row["name"] for row in config["rows"]] == ["phase_margin", "loop_bandwidth", "pump_mismatch"]


def test_corner_defined_twice_fails(project):
    (project / "crossings.toml").write_text(CONFIG + '\n[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.8\ntemp = 27\n')
    with pytest.raises(ValueError, match="corner tt"):
        crossings.read_config("crossings.toml", project)


def test_missing_include_fails(project):
    (project / "limits.toml").unlink()
    with pytest.raises(FileNotFoundError):
        crossings.read_config("crossings.toml", project)


def test_bias_runs_at_its_own_crossing_point(project):
    print("planning bias at two crossings of unequal supply")
    config = crossings.read_config("crossings.toml", project)
    runs = crossings.plan(config, ["slow_cold", "ff_high_rc"], ["bias"], project)
    assert [run.command[-4:] for run in runs] == [
        ["--at", "temp=-40", "--at", "vdd=1.71"],
        ["--at", "temp=-40", "--at", "vdd=1.89"],
    ]
    assert runs[0].command[:7] == ["signoff", "sim", "crossings/crossings.toml", "bias",
                                   "--corner", "slow_cold", "--out"]
    assert runs[1].folder == Path("build/crossings/ff_high_rc-bias")


def test_pump_runs_without_samples_and_bypass_at_slow_cold_only(project):
    config = crossings.read_config("crossings.toml", project)
    runs = crossings.plan(config, ["ff_high_rc", "slow_cold"], ["cp", "bypass", "model"], project)
    assert [run.name for run in runs] == ["ff_high_rc-cp", "ff_high_rc-model",
                                          "slow_cold-cp", "slow_cold-bypass", "slow_cold-model"]
    assert all(run.command[-2:] == ["--samples", "0"] for run in runs if run.bench == "cp")
    assert not any("--samples" in run.command for run in runs if run.bench != "cp")


def test_missing_bench_is_a_row_not_a_run(project):
    (project / "benches" / "bypass.py").unlink()
    config = crossings.read_config("crossings.toml", project)
    runs = crossings.plan(config, ["slow_cold"], ["bypass", "duty"], project)
    assert [run.command for run in runs] == [[], []]
    assert runs[0].skipped == "not run: benches/bypass.py does not exist"
    assert runs[1].skipped.startswith("not run: no testbench duty in crossings/crossings.toml")


def test_unknown_crossing_fails(project):
    config = crossings.read_config("crossings.toml", project)
    with pytest.raises(ValueError, match="fast_hot_low"):
        crossings.plan(config, ["fast_hot_low"], ["bias"], project)


def test_table_is_read_as_written():
    print("reading a sign-off table of three rows")
    rows = crossings.read_table(CASES / "crossings_table.md")
    assert [row["Status"] for row in rows] == ["missed on the schematic", "met on the schematic", "not measured"]
    assert rows[0]["Worst"] == "51.25" and rows[0]["Limit"] == "at least 55" and rows[0]["Unit"] == "deg"
    assert rows[1]["Limit"] == "at most 10" and rows[2]["Worst"] == ""


@pytest.mark.parametrize("garble", ["columns", "separator", "cells", "text", "empty"])
def test_garbled_table_fails(tmp_path, garble):
    lines = (CASES / "crossings_table.md").read_text().splitlines()
    if garble == "columns":
        lines[0] = lines[0].replace("| Worst | Unit |", "| Unit | Worst |")
    elif garble == "separator":
        del lines[1]
    elif garble == "cells":
        lines[2] = lines[2].replace("| deg |", "|")
    elif garble == "text":
        lines.append("row phase_margin, missed")
    else:
        lines = []
    path = tmp_path / "table.md"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        crossings.read_table(path)


def test_figures_are_read_from_whole_lines_only(tmp_path):
    figures = crossings.read_figures([CASES / "crossings_command.log"])
    assert figures == {"phase_margin_deg": [51.25], "bandwidth_mhz": [3.5],
                       "lock_time_n10_us": [6.975], "lock_time_us": [6.975]}
    with pytest.raises(FileNotFoundError):
        crossings.read_figures([tmp_path / "command.log"])


def test_limit_wording_follows_the_table():
    assert crossings.limit_text({"name": "a", "min": 4.0, "max": 6.0}) == "at least 4, at most 6"
    assert crossings.limit_text({"name": "b", "max": -35}) == "at most -35"
    with pytest.raises(ValueError, match="neither"):
        crossings.limit_text({"name": "c"})


def write_run(project, run, table=True, exit_code=0):
    folder = project / run.folder
    log_folder = folder / "spec" / run.bench / run.crossing
    log_folder.mkdir(parents=True)
    (log_folder / "command.log").write_text((CASES / "crossings_command.log").read_text())
    if table:
        (folder / "spec" / "table.md").write_text((CASES / "crossings_table.md").read_text())
    records = project / crossings.record_path(run)
    records.parent.mkdir(parents=True, exist_ok=True)
    records.write_text(json.dumps({"command": " ".join(run.command), "exit": exit_code,
                                   "cpu_minutes": 9.5, "finished": "now"}))
    (project / crossings.output_path(run)).write_text(
        "model slow_cold: the command of bench model exited with 1: noise failed\nNot a sign-off.\n")


def test_row_left_unjudged_gets_its_figure_and_limit(project):
    print("describing a model run whose table leaves out the bandwidth row")
    config = crossings.read_config("crossings.toml", project)
    run = crossings.plan(config, ["slow_cold"], ["model"], project)[0]
    write_run(project, run)
    (project / run.folder / "spec" / "table.md").write_text(
        "\n".join((CASES / "crossings_table.md").read_text().splitlines()[:4]) + "\n")
    result = crossings.describe(run, config, project)
    assert result["problem"] == ""
    assert [row["Status"] for row in result["rows"]] == ["missed on the schematic", "met on the schematic"]
    [item] = result["unjudged"]
    assert item["row"]["name"] == "loop_bandwidth" and item["values"] == [3.5]
    assert item["why"] == "the row is held at tt only"


def test_failed_run_is_a_row_with_what_it_printed(project):
    config = crossings.read_config("crossings.toml", project)
    run = crossings.plan(config, ["slow_cold"], ["model"], project)[0]
    write_run(project, run, table=False, exit_code=1)
    result = crossings.describe(run, config, project)
    assert result["problem"] == f"no spec/table.md in {run.folder}"
    assert result["printed"][0].startswith("model slow_cold: the command of bench model exited with 1")
    text = crossings.render([result], config, ["slow_cold"])
    assert f"| slow_cold | model | - | - | - | - | - | no spec/table.md in {run.folder} |" in text
    assert "## Failed runs" in text and "noise failed" in text


def test_run_without_record_is_not_run(project):
    config = crossings.read_config("crossings.toml", project)
    run = crossings.plan(config, ["slow_cold"], ["model"], project)[0]
    result = crossings.describe(run, config, project)
    assert result["problem"].startswith("not run: no record")
    assert result["rows"] == [] and result["record"] is None


def test_row_held_elsewhere_is_marked_where_stated(project):
    config = crossings.read_config("crossings.toml", project)
    about = "open-loop unity-gain frequency at 1.0 GHz output"
    assert crossings.row_name(config, about, "slow_cold") == "loop_bandwidth (held at tt only)"
    assert crossings.row_name(config, about, "tt") == "loop_bandwidth"
    assert crossings.row_name(config, "least phase margin over every band and both divide ratios",
                              "slow_cold") == "phase_margin"


@pytest.mark.parametrize("keep, exit_code, problem", [
    ((0, 1, 2), 1, "run failed: 1 of 3 rows not measured"),
    ((0, 1), 1, ""),
    ((1,), 1, "run failed: signoff sim exited with 1"),
    ((1,), 0, ""),
])
def test_missed_row_is_no_failed_run(project, keep, exit_code, problem):
    print(f"table with rows {keep}, exit {exit_code}")
    config = crossings.read_config("crossings.toml", project)
    run = crossings.plan(config, ["slow_cold"], ["model"], project)[0]
    write_run(project, run, exit_code=exit_code)
    lines = (CASES / "crossings_table.md").read_text().splitlines()
    kept = lines[:2] + [lines[2 + index] for index in keep]
    (project / run.folder / "spec" / "table.md").write_text("\n".join(kept) + "\n")
    assert crossings.describe(run, config, project)["problem"] == problem


def test_bench_defined_twice_fails(project):
    (project / "crossings.toml").write_text(CONFIG + '\n[[bench]]\nname = "cp"\ncommand = "benches/cp.py --fast"\n')
    with pytest.raises(ValueError, match="bench cp"):
        crossings.read_config("crossings.toml", project)


def test_row_without_samples_gives_its_reasons(project):
    config = crossings.read_config("crossings.toml", project)
    config["rows"][2]["corners"] = ["tt"]
    run = crossings.plan(config, ["slow_cold"], ["cp"], project)[0]
    write_run(project, run)
    (project / run.folder / "spec" / "table.md").write_text("| " + " | ".join(crossings.TABLE_COLUMNS)
                                                          + " |\n|---|---|---|---|---|---|---|---|\n")
    log_file = next((project / run.folder / "spec" / "cp").glob("*/command.log"))
    log_file.write_text("cp slow_cold: six points\nmismatch_pct = 0.75\n")
    result = crossings.describe(run, config, project)
    [item] = result["unjudged"]
    assert item["values"] == [0.75]
    assert item["why"] == ("the row is judged over 20 mismatch samples, and this run has none "
                           "and the row is held at tt only")
    assert result["problem"] == ""
