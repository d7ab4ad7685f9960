#!/usr/bin/env python3
"""Block benches and the model at the crossings of the specification's ranges."""
import argparse
import json
import os
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = Path("crossings/crossings.toml")
RUNS = Path("build/crossings")
TABLE = Path("doc/crossings.md")
CROSSINGS = ("slow_cold", "fast_hot_low", "ss_low_rc", "ff_high_rc")
BENCHES = ("vco", "divider", "bias", "model", "cp", "duty", "bypass")
ONLY_AT = {"bypass": ("slow_cold",)}
WITHOUT_SAMPLES = ("cp", "duty")
AT_OWN_POINT = ("bias",)
JOBS = 2
PRINTED_LINES = 6
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|[-+]?inf|nan)\s*$")
TABLE_COLUMNS = ("Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status")


def log(text):
    print(text, file=sys.stderr, flush=True)


# Configuration

def read_config(path, root=ROOT):
    """Corners, benches and rows of a configuration with its includes added up."""
    config = {"corners": {}, "benches": {}, "rows": []}
    seen = set()

    def add(file):
        file = (root / file).resolve()
        if file in seen:
            raise ValueError(f"{file} is included twice")
        seen.add(file)
        with open(file, "rb") as handle:
            data = tomllib.load(handle)
        includes = data.get("include", [])
        for include in [includes] if isinstance(includes, str) else includes:
            add(include)
        for corner in data.get("corner", []):
            if corner["name"] in config["corners"]:
                raise ValueError(f"corner {corner['name']} is defined twice")
            config["corners"][corner["name"]] = corner
        for bench in data.get("bench", []):
            if bench["name"] in config["benches"]:
                raise ValueError(f"bench {bench['name']} is defined twice")
            config["benches"][bench["name"]] = bench
        config["rows"].extend(data.get("spec", []))

    add(path)
    return config


def limit_text(row):
    """A row's bounds in the sign-off table's own wording."""
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    if not parts:
        raise ValueError(f"row {row.get('name')} has neither min nor max")
    return ", ".join(parts)


def script_of(command, root=ROOT):
    """The Python script that a bench command runs, or None when it names none."""
    for word in command.split():
        if word.endswith(".py"):
            return root / word
    return None


# Plan

@dataclass
class Run:
    crossing: str
    bench: str
    command: list = field(default_factory=list)
    skipped: str = ""

    @property
    def name(self):
        return f"{self.crossing}-{self.bench}"

    @property
    def folder(self):
        return RUNS / self.name


def plan(config, crossings, benches, root=ROOT):
    """One run for each crossing and bench, or the reason it is not run."""
    runs = []
    for crossing in crossings:
        if crossing not in config["corners"]:
            raise ValueError(f"crossing {crossing} is not a corner of {CONFIG}")
        corner = config["corners"][crossing]
        for bench in benches:
            if crossing not in ONLY_AT.get(bench, (crossing,)):
                continue
            run = Run(crossing, bench)
            definition = config["benches"].get(bench)
            script = script_of(definition["command"], root) if definition else None
            if definition is None:
                run.skipped = f"not run: no testbench {bench} in {CONFIG} or the configuration that it includes"
            elif script is not None and not script.is_file():
                run.skipped = f"not run: {script.relative_to(root)} does not exist"
            else:
                run.command = ["signoff", "sim", str(CONFIG), bench, "--corner", crossing,
                               "--out", str(run.folder)]
                if bench in AT_OWN_POINT:
                    run.command += ["--at", f"temp={corner['temp']:g}", "--at", f"vdd={corner['vdd']:g}"]
                if bench in WITHOUT_SAMPLES:
                    run.command += ["--samples", "0"]
            runs.append(run)
    return runs


# Runs

def record_path(run):
    return RUNS / "records" / f"{run.name}.json"


def output_path(run):
    return RUNS / "records" / f"{run.name}.log"


def now():
    return datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")


def execute(run):
    """Run one bench at one crossing and keep its record beside the run folder."""
    record = {"crossing": run.crossing, "bench": run.bench, "folder": str(run.folder)}
    record_path(run).parent.mkdir(parents=True, exist_ok=True)
    if run.skipped:
        record.update(skipped=run.skipped, finished=now())
        record_path(run).write_text(json.dumps(record, indent=1) + "\n")
        log(f"crossings: {run.name} {run.skipped}")
        return record

    # Start the bench, and read its CPU time from the wait itself
    log(f"crossings: {run.name} started: {' '.join(run.command)}")
    record.update(command=" ".join(run.command), started=now())
    started = time.time()
    with open(output_path(run), "w") as output:
        process = subprocess.Popen(run.command, cwd=ROOT, stdout=output, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    record.update(exit=process.returncode, finished=now(),
                  cpu_minutes=round((usage.ru_utime + usage.ru_stime) / 60, 2),
                  wall_minutes=round((time.time() - started) / 60, 2))
    record_path(run).write_text(json.dumps(record, indent=1) + "\n")
    log(f"crossings: {run.name} finished with exit {process.returncode}, "
        f"{record['cpu_minutes']:.2f} CPU minutes")
    return record


# Reading a run

def read_table(path):
    """Rows of a sign-off spec/table.md, each a dict by the table's own column names."""
    lines = [line.strip() for line in Path(path).read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise ValueError(f"{path}: no table header")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    if tuple(header) != TABLE_COLUMNS:
        raise ValueError(f"{path}: unexpected columns {header}")
    if set(lines[1].replace("|", "").strip()) - set("-: "):
        raise ValueError(f"{path}: no separator line under the header")
    rows = []
    for line in lines[2:]:
        if not line.startswith("|"):
            raise ValueError(f"{path}: not a table line: {line!r}")
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(header):
            raise ValueError(f"{path}: {len(cells)} cells in {line!r}")
        rows.append(dict(zip(header, cells)))
    return rows


def read_figures(paths):
    """Every `name = number` line that the bench printed, as name to a list of values."""
    figures = {}
    for path in paths:
        for line in Path(path).read_text().splitlines():
            match = FIGURE.match(line)
            if match:
                figures.setdefault(match.group(1), []).append(float(match.group(2)))
    return figures


def printed_tail(path, count=PRINTED_LINES):
    """The last lines that the sign-off command printed for a run, without blank ones."""
    lines = [line.rstrip() for line in Path(path).read_text(errors="replace").splitlines() if line.strip()]
    return lines[-count:]


def describe(run, config, root=ROOT):
    """Result lines of one run: the sign-off table's rows, then rows it left unjudged."""
    folder = root / run.folder
    record_file = root / record_path(run)
    record = json.loads(record_file.read_text()) if record_file.is_file() else None
    result = {"run": run, "record": record, "rows": [], "unjudged": [], "problem": ""}

    if run.skipped and (record is None or "exit" not in record):
        result["problem"] = run.skipped
        return result
    if record is None:
        result["problem"] = f"not run: no record in {RUNS / 'records'}"
        return result
    if "skipped" in record:
        result["problem"] = record["skipped"]
        return result

    table = folder / "spec" / "table.md"
    if not table.is_file():
        result["problem"] = f"no spec/table.md in {run.folder}"
    else:
        result["rows"] = read_table(table)
    output = root / output_path(run)
    result["printed"] = printed_tail(output) if output.is_file() else []

    # A missed row also makes signoff sim exit 1, so a failed run is one that left a row unmeasured
    unmeasured = [row for row in result["rows"] if row["Status"].startswith("not measured")]
    missed = [row for row in result["rows"] if row["Status"].startswith("missed")]
    if unmeasured and not result["problem"]:
        result["problem"] = f"run failed: {len(unmeasured)} of {len(result['rows'])} rows not measured"
    elif record["exit"] != 0 and not missed and not result["problem"]:
        result["problem"] = f"run failed: signoff sim exited with {record['exit']}"

    # Rows of this bench that the table does not state, with the bench's figure beside the limit
    stated = {row["Row"] for row in result["rows"]}
    logs = sorted((folder / "spec" / run.bench).glob("*/command.log"))
    figures = read_figures(logs) if logs else {}
    for row in config["rows"]:
        bench, _, figure = row["figure"].partition(".")
        if bench != run.bench or row.get("about", row["name"]) in stated:
            continue
        reasons = []
        if row.get("samples") and run.bench in WITHOUT_SAMPLES:
            reasons.append(f"the row is judged over {row['samples']} mismatch samples, and this run has none")
        if row.get("corners") and run.crossing not in row["corners"]:
            reasons.append(f"the row is held at {', '.join(row['corners'])} only")
        why = " and ".join(reasons) or "the sign-off table does not state this row"
        result["unjudged"].append({"row": row, "values": figures.get(figure, []), "why": why})
    return result


# Table

def number(value):
    return f"{value:.5g}"


def row_name(config, about, crossing):
    """A stated row's name, marked where the row is held at other corners only."""
    rows = [row for row in config["rows"] if row.get("about", row["name"]) == about]
    if len(rows) != 1:
        return about
    row = rows[0]
    if row.get("corners") and crossing not in row["corners"]:
        return f"{row['name']} (held at {', '.join(row['corners'])} only)"
    return row["name"]


def crossing_lines(config, crossings):
    kept = {
        "slow_cold": "supply, R and C of the slow corner",
        "fast_hot_low": "R and C of the fast corner",
        "ss_low_rc": "temperature and supply of the slow corner",
        "ff_high_rc": "temperature and supply of the fast corner",
    }
    lines = ["| Crossing | Devices | Supply (V) | Temperature (C) | R and C | Taken from a sign-off corner |",
             "|---|---|---|---|---|---|"]
    for name in crossings:
        corner = config["corners"][name]
        lines.append(f"| {name} | {corner['process']} | {corner['vdd']:g} | {corner['temp']:g} | "
                     f"{corner.get('res', 'typical')} | {kept.get(name, '')} |")
    return lines


def render(results, config, crossings):
    lines = [
        "# Crossings of the specification's ranges",
        "",
        "This page is generated by `make crossings`, which runs `.venv/bin/python benches/crossings.py`. "
        "Do not edit it by hand.",
        "",
        "The sign-off corners pair slow devices with 125 C and 1.71 V, and fast devices with -40 C "
        "and 1.89 V, and each takes R and C from its own side. The crossings below are the other "
        "pairings that the specification's ranges (1.8 V within 5 %, -40 to 125 C) allow: slow and "
        "cold, fast and hot at the low supply, and passives against transistors. Each block's "
        "shortest testbench runs once at each crossing. The model testbench measures every block "
        "at the crossing and then computes phase margin, jitter and lock time from those blocks.",
        "",
        *crossing_lines(config, crossings),
        "",
        "The crossings are corners of crossings/crossings.toml. That configuration includes the "
        "sign-off configuration and adds the four corners, so every testbench runs under the sign-off "
        "command exactly as in CI, with the same commands and rows. It lives outside signoff/, so "
        "CI does not run it.",
        "",
        "| Testbench | How it runs at a crossing |",
        "|---|---|",
        "| vco, divider, model | once at each crossing |",
        "| bias | once at each crossing, at the crossing's own temperature and supply (an `--at` of one point) |",
        "| cp, duty | once at each crossing without mismatch samples (`--samples 0`) |",
        "| bypass | at slow_cold only, because it takes 10 to 20 CPU minutes (Design review of the architecture, DR-5) |",
        "",
        "The closed-loop testbenches are not block testbenches and are not run here.",
        "",
        "## Running",
        "",
        "You can rerun one testbench at every crossing, or every testbench at one crossing, and the "
        "page is then rebuilt from all the run folders:",
        "",
        "```",
        ".venv/bin/python benches/crossings.py --bench divider",
        ".venv/bin/python benches/crossings.py --crossing slow_cold",
        ".venv/bin/python benches/crossings.py --table-only",
        "```",
        "",
        "Each run has its folder build/crossings/CROSSING-BENCH, and what the sign-off command printed "
        "is kept in build/crossings/records. At most two testbenches run at once, each with one "
        "ngspice process at a time. A run simulates the circuits as they stand when it starts, and "
        "its folder keeps the netlists that it used (netlists/), so compare the Finished column "
        "with the history of circuits/ before you read two runs together.",
        "",
        "## Results",
        "",
        "The Status column is copied as the sign-off command wrote it in the run's spec/table.md. "
        "`signoff sim --corner` holds every row of a testbench at the corner that it names, so the "
        "table also states rows that the specification holds at other corners only. The Row column "
        "marks them, and such a row does not bind at a crossing. Where a row is not stated at a "
        "crossing, the testbench's figure is given beside the row's limit and no verdict is given. "
        "Every figure comes from the schematic. A figure of the model testbench comes from the model, "
        "built from blocks simulated on the schematic at the crossing. A run that failed is a line of "
        "its own, and what it printed follows the list of runs.",
        "",
        "| Crossing | Testbench | Row | Limit | Figure | Unit | Where | Status | Run |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for result in results:
        run = result["run"]
        folder = f"{run.folder}" if result["record"] else "none"
        for row in result["rows"]:
            lines.append(f"| {run.crossing} | {run.bench} | {row_name(config, row['Row'], run.crossing)} | {row['Limit']} | "
                         f"{row['Worst'] or '-'} | {row['Unit']} | {row['Where']} | {row['Status']} | {folder} |")
        for item in result["unjudged"]:
            row = item["row"]
            values = ", ".join(number(value) for value in item["values"]) or "not printed"
            lines.append(f"| {run.crossing} | {run.bench} | {row['name']} | {limit_text(row)} | {values} | "
                         f"{row.get('unit', '')} | {run.crossing} | no verdict given: {item['why']} | {folder} |")
        if result["problem"]:
            lines.append(f"| {run.crossing} | {run.bench} | - | - | - | - | - | {result['problem']} | {folder} |")

    # Runs, with what a failed one printed
    lines += ["", "## Runs", "",
              "| Run | Command | Exit | CPU minutes | Finished |", "|---|---|---|---|---|"]
    for result in results:
        record = result["record"]
        if not record or "exit" not in record:
            continue
        lines.append(f"| {result['run'].folder} | `{record['command']}` | {record['exit']} | "
                     f"{record['cpu_minutes']:.2f} | {record['finished']} |")
    failed = [result for result in results if result["record"] and result["problem"]
              and "exit" in result["record"]]
    if failed:
        lines += ["", "## Failed runs", ""]
        for result in failed:
            lines += [f"{result['run'].folder} ({result['problem']}) printed:", "", "```",
                      *result.get("printed", []), "```", ""]
    return "\n".join(lines).rstrip() + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--crossing", action="append", choices=CROSSINGS,
                        help="crossing to run, again for more (default: every crossing)")
    parser.add_argument("--bench", action="append", choices=BENCHES,
                        help="bench to run, again for more (default: every bench)")
    parser.add_argument("--jobs", type=int, default=JOBS, choices=(1, 2),
                        help="benches at once, each running one ngspice at a time")
    parser.add_argument("--table-only", action="store_true",
                        help="rebuild the table from the run folders without running anything")
    arguments = parser.parse_args()
    os.chdir(ROOT)

    config = read_config(CONFIG)
    crossings = arguments.crossing or list(CROSSINGS)
    benches = arguments.bench or list(BENCHES)

    # Run the longest benches first, two at a time
    if not arguments.table_only:
        runs = plan(config, crossings, benches)
        order = sorted(runs, key=lambda run: run.bench != "model" and run.bench != "bypass")
        with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
            list(pool.map(execute, order))

    # Tabulate every crossing and bench, whatever this call ran
    results = [describe(run, config) for run in plan(config, CROSSINGS, BENCHES)]
    TABLE.write_text(render(results, config, CROSSINGS))
    log(f"crossings: wrote {TABLE}")
    problems = [result for result in results if result["problem"]]
    for result in problems:
        log(f"crossings: {result['run'].name}: {result['problem']}")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
