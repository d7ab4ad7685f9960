"""The logic bench against a fallback whose correction has the wrong sign."""
import shutil
import subprocess
from pathlib import Path

import logic

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
CASE = "fll_force_wait"


def patched_rtl(folder, patch):
    """Copy rtl/ under folder and apply a planted bug to the copy."""
    shutil.copytree(ROOT / "rtl", folder / "rtl")
    with open(CASES / patch) as text:
        subprocess.run(["patch", "-p1", "-s", "-d", str(folder)], stdin=text, check=True)
    return folder / "rtl"


def forced_fallback(folder, rtl):
    runner = logic.build(folder, rtl)
    results = logic.run_cocotb(runner, folder, "cases", testcase=[CASE])
    return logic.case_results(results, [CASE])[CASE]


def test_bench_sees_a_correction_of_the_wrong_sign(tmp_path):
    print(f"running {CASE} on rtl/, then on a copy whose fallback corrects the wrong way")
    assert forced_fallback(tmp_path / "good", ROOT / "rtl")
    assert not forced_fallback(tmp_path / "swapped", patched_rtl(tmp_path, "logic_fll_sign.patch"))
