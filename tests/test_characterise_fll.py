# Tests of the model bench's fallback step

import importlib.util
import json
from pathlib import Path

import pytest

# Load the bench by path, because its name is also that of the model package
SPEC = importlib.util.spec_from_file_location(
    "model_bench", Path(__file__).resolve().parents[1] / "benches" / "model.py")
model_bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(model_bench)

CASES = Path(__file__).resolve().parent / "cases"
OUTPUT = "fll_settle_us = 5.44\nfll_window_error_pct = 0.187\nfll_mean_error_pct = 0.051\ncpu_minutes = 0.1\n"


def test_fll_figures_known_answer():
    print("parse_fll_figures: the three figures among other lines")
    found = model_bench.parse_fll_figures("fallback: running\n" + OUTPUT)
    assert found == {"fll_settle_us": 5.44, "fll_window_error_pct": 0.187, "fll_mean_error_pct": 0.051}


@pytest.mark.parametrize("text", ["", OUTPUT.replace("fll_settle_us = 5.44\n", ""),
                                  OUTPUT.replace("0.187", "soon"), OUTPUT.replace("5.44", "-1"),
                                  OUTPUT + "fll_mean_error_pct = 0.02\n"])
def test_garbled_or_missing_fails(text):
    with pytest.raises(ValueError):
        model_bench.parse_fll_figures(text)


def params_with_current(folder, current_a):
    """The typical test corner with a flat fallback current written into its parameters."""
    data = json.loads((CASES / "model_tt.json").read_text())
    if current_a is not None:
        data["fll"] = {"vctrl_v": [0.3, 1.5], "up_a": [current_a] * 2, "down_a": [current_a] * 2}
    path = folder / "params.json"
    path.write_text(json.dumps(data))
    return path


def test_fallback_step_prints_both_ratios(tmp_path, capsys):
    print("running the fallback from reset at N = 10 and 8 on the typical test corner with 4 uA")
    figures = model_bench.Figures()
    model_bench.run_fallback(params_with_current(tmp_path, 4e-6), figures)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    for name in model_bench.FLL_FIGURES:
        assert float(printed[name]) == max(float(printed[f"{name}_n10"]), float(printed[f"{name}_n8"]))
    assert float(printed["fll_settle_us"]) < 100


def test_fallback_step_fails_without_a_current(tmp_path):
    print("running the fallback on parameters that hold no fallback current")
    with pytest.raises(RuntimeError):
        model_bench.fll_figures(params_with_current(tmp_path, None), 10)
