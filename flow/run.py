#!/usr/bin/env python3
"""Stock OpenROAD flow of the PLL control logic on sky130hd."""
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
PLATFORM = "sky130hd"
DESIGN = "pll_control"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
STEP = re.compile(r"^Running \S+, stage (\w+)|/synth\.sh \S+ \S*/(\w+)\.log$")
sys.path.insert(0, str(ROOT / "benches"))
import environment  # noqa: E402

NUMBER = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"


class ReportError(Exception):
    pass


def log(text):
    print(text, file=sys.stderr, flush=True)


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    folder = Path(folder) if folder else ROOT / "build" / "flow"
    folder.mkdir(parents=True, exist_ok=True)
    return folder.resolve()


# Report reading

def read_checks(text):
    """Slacks by (check, corner) and the counts from the checks report."""
    slacks = {}
    counts = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(rf"slack (setup|hold) (\w+) {NUMBER}", line.strip())
        if match:
            slacks[match[1], match[2]] = float(match[3])
            continue
        match = re.fullmatch(rf"(\w+) {NUMBER}", line.strip())
        if not match:
            raise ReportError(f"unreadable line in the checks report: {line!r}")
        counts[match[1]] = float(match[2])
    for check in CHECKS:
        for corner in CORNERS:
            if (check, corner) not in slacks:
                raise ReportError(f"the checks report has no {check} slack at the {corner} corner")
    for name in ("unrouted_nets", "antenna_nets", "cells"):
        if name not in counts:
            raise ReportError(f"the checks report has no {name}")
        if counts[name] != int(counts[name]) or counts[name] < 0:
            raise ReportError(f"{name} in the checks report is no count: {counts[name]}")
        counts[name] = int(counts[name])
    return slacks, counts


def worst_slacks(slacks):
    """Worst slack of each check over the corners."""
    return {check: min(slacks[check, corner] for corner in CORNERS) for check in CHECKS}


def count_drc(text):
    """Violations in the detailed router's DRC report; an empty report has none."""
    count = len(re.findall(r"^\s*violation type:", text, re.MULTILINE))
    if count == 0 and text.strip():
        raise ReportError("the DRC report holds no violation entries but is not empty")
    return count


def read_report(path):
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    return path.read_text()


# Flow

def run_flow(work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise SystemExit("FLOW_HOME is not set")

    # Start from empty folders, so that no result of an earlier run is taken
    for name in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / name, ignore_errors=True)

    # Yosys's abc hangs with a long TMPDIR
    environment = dict(os.environ, TMPDIR="/tmp")
    command = ["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", "finish"]
    log(" ".join(command))
    with open(work / "flow.log", "w") as output:
        process = subprocess.Popen(command, cwd=work, env=environment, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True, errors="replace")
        for line in process.stdout:
            output.write(line)
            step = STEP.search(line)
            if step:
                log(f"flow: {step[1] or step[2]}")
        status = process.wait()
    if status != 0:
        tail = (work / "flow.log").read_text().splitlines()[-30:]
        log("\n".join(tail))
        raise SystemExit(f"the flow failed with status {status}, see {work / 'flow.log'}")


def figures(reports):
    """Figures of a finished run, from its reports folder."""
    slacks, counts = read_checks(read_report(reports / "flow_checks.rpt"))
    drc = count_drc(read_report(reports / "5_route_drc.rpt"))
    worst = worst_slacks(slacks)
    unrouted = counts["unrouted_nets"]
    antennas = counts["antenna_nets"]
    result = {
        "setup_slack_ns": worst["setup"],
        "hold_slack_ns": worst["hold"],
        "violations": drc + unrouted + antennas,
    }
    for check in CHECKS:
        for corner in CORNERS:
            result[f"{check}_slack_{corner}_ns"] = slacks[check, corner]
    result.update(drc_violations=drc, unrouted_nets=unrouted, antenna_nets=antennas,
                  cells=counts["cells"])
    if "cell_area_um2" in counts:
        result["cell_area_um2"] = counts["cell_area_um2"]
    return result


def main():
    environment.report_cpu_time()
    work = run_folder()
    start = time.monotonic()
    run_flow(work)
    minutes = (time.monotonic() - start) / 60

    try:
        result = figures(work / "reports" / PLATFORM / DESIGN / "base")
    except ReportError as error:
        raise SystemExit(str(error))
    result["flow_minutes"] = minutes

    # Report the figures
    for name, value in result.items():
        text = str(value) if isinstance(value, int) else f"{value:.4f}"
        print(f"{name} = {text}")


if __name__ == "__main__":
    main()
