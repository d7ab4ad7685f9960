"""Implant enclosure of the drawn cells."""
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tests" / "implant_enclosure.py"
CASES = ROOT / "tests" / "cases"
RULES = ("nsd.5a", "psd.5a")
CELL = re.compile(r"cell (\S+): (\d+) diffusion and tap shapes")
VIOLATION = re.compile(r"violation (\S+) -?\d+\.\d+ -?\d+\.\d+")
RULE = re.compile(r"rule (\S+): (\d+) edges, (\d+) violations")


def violations(gds):
    """Violations of each rule in a GDS, from the KLayout script's report, every line of it read."""
    klayout = shutil.which("klayout")
    if klayout is None:
        pytest.fail("klayout is not on PATH")
    run = subprocess.run([klayout, "-b", "-r", str(SCRIPT), "-rd", f"gds={gds}"],
                         capture_output=True, text=True, timeout=300)
    print(run.stdout, run.stderr)
    assert run.returncode == 0, f"klayout exited with {run.returncode}"

    # Read the report
    shapes, listed, counts = None, {}, {}
    for line in run.stdout.splitlines():
        if match := CELL.fullmatch(line):
            shapes = int(match.group(2))
        elif match := VIOLATION.fullmatch(line):
            listed[match.group(1)] = listed.get(match.group(1), 0) + 1
        elif match := RULE.fullmatch(line):
            counts[match.group(1)] = (int(match.group(2)), int(match.group(3)))
        else:
            pytest.fail(f"unparsed line from the implant check: {line!r}")
    assert shapes, "the implant check found no diffusion or tap"
    assert sorted(counts) == sorted(RULES), f"rules reported: {sorted(counts)}"
    for rule, (edges, found) in counts.items():
        assert edges > 0, f"{rule} checked no edge"
        assert listed.get(rule, 0) == found, f"{rule} lists {listed.get(rule, 0)} violations but counts {found}"
    return {rule: found for rule, (_, found) in counts.items()}


def draw(source, cell, folder):
    """Draw a cell with the layout script of a source tree, into a folder."""
    gds = folder / f"{cell}.gds"
    subprocess.run([sys.executable, str(source / "layout" / f"{cell}.py"), str(gds)],
                   check=True, capture_output=True, text=True, timeout=300)
    return gds


@pytest.mark.parametrize("cell", ["ring", "steering_divider"])
def test_drawn_cell_encloses_active_in_implant(cell, tmp_path):
    assert violations(draw(ROOT, cell, tmp_path)) == {rule: 0 for rule in RULES}


def test_planted_short_tap_enclosure_is_found(tmp_path):
    # Draw the ring from a copy with the planted patch applied
    for folder in ("layout", "circuits"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    with open(CASES / "fault_layout_tap_enclosure.patch") as text:
        subprocess.run(["patch", "-p1", "-s", "-d", str(tmp_path)], stdin=text, check=True)
    found = violations(draw(tmp_path, "ring", tmp_path))
    print(f"planted short tap enclosure: {found}")
    assert all(found[rule] > 0 for rule in RULES), found
