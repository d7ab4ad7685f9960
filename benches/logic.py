#!/usr/bin/env python3
"""Self-checking bench and reset test of the PLL control logic."""
import argparse
import os
import re
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

# Fix cocotb's random seed so that every run repeats
SEED = 1
ROOT = Path(__file__).resolve().parents[1]
HERE = Path(__file__).resolve().parent / "logic"
RTL = ROOT / "rtl"
TOP = "pll_control"
RESET_TIMEOUT_S = 120


def log(text):
    print(text, file=sys.stderr, flush=True)


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    folder = Path(folder) if folder else ROOT / "build" / "logic"
    folder.mkdir(parents=True, exist_ok=True)
    return folder.resolve()


def sources(rtl=RTL):
    files = sorted(Path(rtl).glob("*.sv"))
    if not any(path.name == f"{TOP}.sv" for path in files):
        raise SystemExit(f"{TOP}.sv not found in {rtl}")
    return files


# Cocotb cases

def build(folder, rtl=RTL):
    from cocotb_tools.runner import get_runner
    runner = get_runner("icarus")
    runner.build(sources=sources(rtl), includes=[rtl], hdl_toplevel=TOP, build_dir=folder / "sim_build",
                 timescale=("1ns", "1ps"), always=True, log_file=folder / "build.log")
    return runner


def run_cocotb(runner, folder, module, testcase=None, extra_env=None):
    # The runner hands its own sys.path to the simulator as PYTHONPATH, and
    # the root must come before benches/, whose model.py would hide model/
    saved_path = list(sys.path)
    for path in (str(ROOT), str(HERE)):
        while path in sys.path:
            sys.path.remove(path)
        sys.path.insert(0, path)
    results = folder / f"{module}.xml"
    if results.exists():
        results.unlink()

    # Send the simulator's log to stderr as progress, keeping stdout for the figures
    sys.stdout.flush()
    saved = os.dup(1)
    os.dup2(2, 1)
    # The runner exits when a case fails, so only the results file decides
    try:
        runner.test(test_module=module, hdl_toplevel=TOP, build_dir=folder / "sim_build",
                    test_dir=folder, results_xml=str(results), testcase=testcase,
                    extra_env=dict(extra_env or {}), seed=SEED)
    except (Exception, SystemExit) as error:
        log(f"{module}: the simulator run ended with {error!r}")
    finally:
        os.dup2(saved, 1)
        os.close(saved)
        sys.path[:] = saved_path
    return results


def case_results(path, expected):
    """Pass or fail of every expected case; a case missing from the results fails."""
    outcome = {name: False for name in expected}
    if not Path(path).is_file():
        return outcome
    for case in ElementTree.parse(path).getroot().iter("testcase"):
        name = case.get("name")
        if name in outcome:
            failed = any(child.tag in ("failure", "error", "skipped") for child in case)
            outcome[name] = not failed
    return outcome


def case_names():
    sys.path.insert(0, str(HERE))
    try:
        import case_list
    finally:
        sys.path.remove(str(HERE))
    return case_list.names()


def run_cases(folder, rtl=RTL):
    expected = case_names()
    log(f"logic bench: building {TOP} from {rtl} with Icarus in {folder}")
    runner = build(folder, rtl)
    log(f"logic bench: running {len(expected)} cases")
    results = run_cocotb(runner, folder, "cases")
    outcome = case_results(results, expected)
    failed = [name for name, passed in outcome.items() if not passed]
    for name in failed:
        log(f"logic bench: FAILED {name}")
    return len(failed)


# Reset test

def parse_unknown(text):
    """Number of unknown output bits that the reset testbench printed."""
    found = re.findall(r"^unknown_outputs = (\d+)$", text, re.MULTILINE)
    if len(found) != 1 or "reset test done" not in text:
        raise ValueError("reset test printed no single unknown_outputs line, or no end mark")
    return int(found[0])


def reset_test(folder, rtl=RTL):
    binary = folder / "reset_tb.vvp"
    files = [HERE / "reset_tb.sv", *sources(rtl)]
    command = ["iverilog", "-g2012", "-I", str(rtl), "-s", "reset_tb", "-o", str(binary), *map(str, files)]
    log(f"reset test: compiling {len(files)} files")
    subprocess.run(command, check=True, timeout=RESET_TIMEOUT_S)
    log("reset test: running")
    result = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True,
                            check=True, timeout=RESET_TIMEOUT_S, cwd=folder)
    (folder / "reset_tb.log").write_text(result.stdout + result.stderr)
    return parse_unknown(result.stdout)


# Lock time from reset

def lock_time(folder, params, ratio, rtl=RTL):
    params = Path(params).resolve()
    if not params.is_file():
        raise SystemExit(f"parameters not found: {params}")
    folder.mkdir(parents=True, exist_ok=True)
    log(f"lock time: building {TOP}")
    runner = build(folder, rtl)
    report = folder / f"lock_time_{ratio}.txt"
    if report.exists():
        report.unlink()
    log(f"lock time: running from reset with N = {ratio} on {params}")
    run_cocotb(runner, folder, "lock_time", extra_env={
        "LOGIC_PARAMS": str(params), "LOGIC_RATIO": str(ratio), "LOGIC_REPORT": str(report)})
    if not report.is_file():
        raise SystemExit("lock time: the simulation wrote no result")
    return report.read_text().strip()


# Fallback figures from reset

def fll_figures(folder, params, ratio, current=None, rtl=RTL, trace=None):
    """The fallback's figures as printed lines, and whether it was entered and settled."""
    params = Path(params).resolve()
    if not params.is_file():
        raise SystemExit(f"parameters not found: {params}")
    folder.mkdir(parents=True, exist_ok=True)
    log(f"fallback: building {TOP}")
    runner = build(folder, rtl)
    report = folder / f"fll_{ratio}.txt"
    if report.exists():
        report.unlink()
    source = f"a given current of {current * 1e6:g} uA" if current is not None else "the parameters' currents"
    log(f"fallback: running from reset with FLL written, N = {ratio} on {params}, {source}")
    environment_values = {"LOGIC_PARAMS": str(params), "LOGIC_RATIO": str(ratio), "LOGIC_REPORT": str(report)}
    if current is not None:
        environment_values["LOGIC_FLL_CURRENT"] = repr(current)
    if trace is not None:
        environment_values["LOGIC_TRACE"] = str(Path(trace).resolve())
    run_cocotb(runner, folder, "fll_figures", extra_env=environment_values)
    if not report.is_file():
        raise SystemExit("fallback: the simulation wrote no result")
    text = report.read_text()
    figures = dict(line.split(" = ") for line in text.strip().splitlines())
    done = figures.get("fll_entered") == "1" and "fll_settle_us" in figures
    lines = [line for line in text.strip().splitlines() if not line.startswith("fll_entered")]
    return lines, done


def main():
    import environment
    environment.report_cpu_time()
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--lock-time", metavar="PARAMS.json", help="time lock from reset around these figures")
    parser.add_argument("--fll", metavar="PARAMS.json", help="run the fallback from reset around these figures")
    parser.add_argument("--fll-current", type=float, metavar="A",
                        help="fallback current in both directions, for parameters that hold none")
    parser.add_argument("--ratio", type=int, choices=(8, 10), default=10)
    parser.add_argument("--trace", type=Path, metavar="CSV",
                        help="with --fll, write the error of every 256-cycle window from entry")
    parser.add_argument("--rtl", type=Path, default=RTL, help="folder of the logic's sources, for a patched copy")
    arguments = parser.parse_args()
    folder = run_folder()
    rtl = arguments.rtl.resolve()

    if arguments.lock_time:
        print(lock_time(folder / f"lock_time_{arguments.ratio}", arguments.lock_time, arguments.ratio, rtl))
        return 0
    if arguments.fll_current is not None and not arguments.fll:
        parser.error("--fll-current goes with --fll")
    if arguments.fll_current is not None and not arguments.fll_current > 0:
        parser.error("--fll-current must be positive")
    if arguments.fll:
        lines, done = fll_figures(folder / f"fll_{arguments.ratio}", arguments.fll, arguments.ratio,
                                  arguments.fll_current, rtl, arguments.trace)
        for line in lines:
            print(line, flush=True)
        if not done:
            log("fallback: not entered, or not settled within 100 us of entry")
            return 1
        return 0

    failures = run_cases(folder / "cases", rtl)
    print(f"failures = {failures}", flush=True)
    reset_folder = folder / "reset"
    reset_folder.mkdir(exist_ok=True)
    unknown = reset_test(reset_folder, rtl)
    log(f"reset test: {unknown} unknown output bits")
    print(f"unknown_outputs = {unknown}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
