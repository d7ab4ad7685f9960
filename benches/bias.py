#!/usr/bin/env python3
"""Bias start-up from a supply ramp and from enable at one corner."""

import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import check_run_end, check_run_log, read_wrdata, rising_edges  # noqa: E402
import environment  # noqa: E402

KIT_CELLS = ("sky130_fd_sc_hd__buf_2",)
RAMP = 10e-6
RAMP_HOLD = 1e-6
RAMP_STEP = 5e-9
T_ENABLE = 50e-9
ENABLE_RUN = 500e-9
ENABLE_STEP = 0.5e-9
EDGE = 60e-12
FINAL_WINDOW = 50e-9
SMOOTH_SPAN = 4e-9
SETTLE_TOLERANCE = 0.01
DRIFT_TOLERANCE = 0.002
OUTPUTS = ("vco", "pump")
CASES = ("ramp", "enable")
COLUMNS = ("enable", "ivco", "ipump")


# Measurement

def _trace(name, t, x):
    try:
        t = np.asarray(t, dtype=float)
        x = np.asarray(x, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not numeric: {error}") from None
    if t.ndim != 1 or t.shape != x.shape or t.size < 3:
        raise ValueError(f"{name} needs matching time and value series of at least 3 samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(x))):
        raise ValueError(f"{name} holds a missing or non-finite sample")
    if np.any(np.diff(t) < 0) or t[-1] <= t[0]:
        raise ValueError(f"{name} has no increasing time axis")
    return t, x


def window_mean(t, x, start, stop, name="current"):
    """Time-weighted mean of x over [start, stop], which must lie inside the trace."""
    t, x = _trace(name, t, x)
    if not t[0] <= start < stop <= t[-1]:
        raise ValueError(f"{name}: window {start:g} to {stop:g} s lies outside {t[0]:g} to {t[-1]:g} s")
    grid = np.linspace(start, stop, 2001)
    return float(np.trapezoid(np.interp(grid, t, x), grid) / (stop - start))


def smoothed(t, x, span=SMOOTH_SPAN, name="current"):
    """Moving average over span on a uniform grid.

    Trap leaves a point-to-point ripple of about 1 % on the currents of the
    ammeters, which would otherwise set the settling time.
    """
    t, x = _trace(name, t, x)
    step = span / 40
    grid = np.arange(t[0], t[-1], step)
    values = np.convolve(np.interp(grid, t, x), np.ones(40) / 40, mode="valid")
    return grid[39:], values


def final_value(t, x, name="current"):
    """Mean over the last FINAL_WINDOW, which must agree with the window before it."""
    t, x = _trace(name, t, x)
    last = window_mean(t, x, t[-1] - FINAL_WINDOW, t[-1], name)
    before = window_mean(t, x, t[-1] - 2 * FINAL_WINDOW, t[-1] - FINAL_WINDOW, name)
    if last <= 0:
        raise ValueError(f"{name}: final value {last:g} A is not a positive current")
    if abs(before / last - 1) > DRIFT_TOLERANCE:
        raise ValueError(f"{name} still moves at the end of the run: {before:g} then {last:g} A")
    return last


def settle_time(t, x, t_start, final, tolerance=SETTLE_TOLERANCE, name="current"):
    """Time from t_start until x stays within tolerance of final."""
    grid, values = smoothed(t, x, name=name)
    if t_start < t[0] or t_start >= grid[-1]:
        raise ValueError(f"{name}: start {t_start:g} s lies outside the trace")
    after = grid >= t_start
    outside = np.nonzero(np.abs(values[after] - final) > tolerance * abs(final))[0]
    if outside.size == 0:
        return 0.0
    if outside[-1] == np.count_nonzero(after) - 1:
        raise ValueError(f"{name} never settles within {tolerance:.0%} of {final:g} A")
    return float(grid[after][outside[-1] + 1] - t_start)


def start_ratio(settled, working):
    """Least settled/working ratio over every (case, output) in settled.

    settled maps (case, output) to a current and working maps output to the
    current of the core's working point at the same corner.
    """
    if not settled:
        raise ValueError("no settled currents")
    ratios = {}
    for (case, output), current in settled.items():
        if output not in working:
            raise ValueError(f"no working-point current for {output}")
        reference = float(working[output])
        if not np.isfinite(reference) or reference <= 0:
            raise ValueError(f"working-point current for {output} is {reference!r}")
        if not np.isfinite(current):
            raise ValueError(f"settled current of {case} {output} is {current!r}")
        ratios[(case, output)] = float(current) / reference
    worst = min(ratios, key=ratios.get)
    return ratios[worst], worst, ratios


def enable_time(t, v_enable, vdd):
    """First rising mid-rail crossing of enable."""
    edges = rising_edges(t, v_enable, 0.5 * vdd)
    if edges.size == 0:
        raise ValueError("enable never rises")
    return float(edges[0])


# Deck

def pwl(points):
    return "[ " + " ".join(f"{value:.6g}" for point in points for value in point) + " ]"


def deck(header, netlist, kit, vdd):
    """One deck: the working point, then the enable case, then the supply ramp.

    The ring is held with its enable low, so that a microsecond ramp costs
    seconds rather than hours. Its ibias termination and floor mirror gates
    load bias exactly as in the core, since neither depends on enable.
    """
    enable_stop = stops()["enable"]
    ramp_stop = stops()["ramp"]
    ramp = [(0, 0), (RAMP, vdd), (RAMP + RAMP_HOLD / 2, vdd), (ramp_stop, vdd)]
    enable = [(0, 0), (T_ENABLE, 0), (T_ENABLE + EDGE, vdd), (enable_stop, vdd)]
    supplies = ("vvdd", "vbench")
    lines = [
        "* Bias start-up bench",
        f".include {header}",
        f".include {netlist}",
        kit,
        ".options method=trap",
        "",
        "* supplies, the bench supply feeds the enable driver and the pump's controls",
        f"Vvdd vdd 0 pwl(0 {vdd:g} 1n {vdd:g} 2n {vdd:g} 3n {vdd:g})",
        f"Vbench vddx 0 pwl(0 {vdd:g} 1n {vdd:g} 2n {vdd:g} 3n {vdd:g})",
        "Vvss vss 0 0",
        "",
        "* enable through a kit buffer on the bench supply",
        f"Venable en_in 0 pwl(0 {vdd:g} 1n {vdd:g} 2n {vdd:g} 3n {vdd:g})",
        "Xbufen en_in vss vss vddx vddx enable sky130_fd_sc_hd__buf_2",
        "",
        "Xbias enable ibias_pump ibias_vco vmid vdd vss bias",
        "Vmpump ibias_pump pump_in 0",
        "Vmvco ibias_vco vco_in 0",
        "",
        "* pump with both currents in its dump node and the fallback off, vctrl at mid-rail",
        "Xcp vss vddx vss vddx vddx vss vss vss vss vss pump_in vmid vctrl vdd vss charge_pump",
        "Rvctrl vctrl vmid_bench 1k",
        f"Vvctrl vmid_bench 0 {vdd / 2:g}",
        "",
        "* ring held with enable and preset low",
        "Xvco vctrl vss vss vss vss vss vco_in vss vss clk vdd vss vco",
        "",
        "* working point of the core, so that the operating point needs no start-up",
        f".nodeset v(xbias.vp)={vdd - 1.15:g} v(xbias.vgn)=0.7",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "op",
        "let working_vco = i(vmvco)",
        "let working_pump = i(vmpump)",
        "let working_vp = v(xbias.vp)",
        "let working_kick = v(xbias.kick)",
        "echo working $&working_vco $&working_pump $&working_vp $&working_kick",
        "destroy all",
        "",
        f"alter @venable[pwl] = {pwl(enable)}",
        f"tran {ENABLE_STEP / 5:g} {enable_stop:g} 0 {ENABLE_STEP:g}",
        "wrdata enable.txt v(enable) i(vmvco) i(vmpump)",
        "echo case enable done",
        "destroy all",
        "",
    ]
    for source in (*supplies, "venable"):
        lines.append(f"alter @{source}[pwl] = {pwl(ramp)}")
    lines += [
        f"tran {RAMP_STEP / 5:g} {ramp_stop:g} 0 {RAMP_STEP:g}",
        "wrdata ramp.txt v(enable) i(vmvco) i(vmpump)",
        "echo case ramp done",
        "quit",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def stops():
    """Stop time of each case's run."""
    return {"enable": T_ENABLE + ENABLE_RUN, "ramp": RAMP + RAMP_HOLD}


def read_run(log_text, run_dir):
    """Working point and each case's columns from the deck's log and data files."""
    check_run_log(log_text, "bias deck")
    working, done = None, []
    for line in log_text.splitlines():
        words = line.split()
        if words[:1] == ["working"]:
            if len(words) != 5:
                raise ValueError(f"cannot read the working point line {line.strip()!r}")
            try:
                working = [float(word) for word in words[1:]]
            except ValueError:
                raise ValueError(f"cannot read the working point line {line.strip()!r}") from None
        if words[:1] == ["case"] and words[2:] == ["done"]:
            done.append(words[1])
    if working is None or sorted(done) != sorted(CASES):
        raise RuntimeError(f"ngspice finished {done} and {'a' if working else 'no'} working point")
    traces = {}
    for case in CASES:
        data = read_wrdata(Path(run_dir) / f"{case}.txt", single_scale=True)
        if data.shape[1] != len(COLUMNS) + 1:
            raise ValueError(f"{case}.txt has {data.shape[1]} columns, expected {len(COLUMNS) + 1}")
        check_run_end(data[:, 0], stops()[case], f"{case} case", tolerance=1e-6 * stops()[case])
        traces[case] = data
    return working, traces


def run(header, netlist, run_dir, vdd):
    for name in ("enable.txt", "ramp.txt"):
        (run_dir / name).unlink(missing_ok=True)
    deck_path = run_dir / "bias.spice"
    kit = environment.kit_cells(KIT_CELLS, header, netlist, run_dir)
    deck_path.write_text(deck(header, netlist, kit, vdd))
    log_path = run_dir / "bias.log"
    with log_path.open("w") as log:
        process = subprocess.Popen(["ngspice", "-b", deck_path.name], cwd=run_dir, text=True,
                                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        for line in process.stdout:
            log.write(line)
            words = line.split()
            if words[:1] == ["working"] and len(words) == 5:
                print(f"bias: working point {float(words[1]) * 1e6:.2f} uA to the ring, "
                      f"{float(words[2]) * 1e6:.2f} uA to the pump", file=sys.stderr, flush=True)
            if words[:1] == ["case"] and words[2:] == ["done"]:
                print(f"bias: {words[1]} case done", file=sys.stderr, flush=True)
        status = process.wait()
    if status != 0:
        raise RuntimeError(f"ngspice exited with {status}, see {log_path}")
    try:
        return read_run(log_path.read_text(), run_dir)
    except (RuntimeError, ValueError) as error:
        raise RuntimeError(f"{error}, see {log_path}") from None


def figures(working, traces, vdd):
    """Figures of one corner from the working point and the two start cases."""
    working_vco, working_pump, working_vp, working_kick = working
    if working_vp > vdd - 0.5:
        raise ValueError(f"the operating point did not reach the working point: vp = {working_vp:g} V")
    settled = {}
    for case, data in traces.items():
        for output, column in (("vco", 2), ("pump", 3)):
            settled[(case, output)] = final_value(data[:, 0], data[:, column], f"{case} {output}")
    ratio, worst, ratios = start_ratio(settled, {"vco": working_vco, "pump": working_pump})

    enable = traces["enable"]
    t_on = enable_time(enable[:, 0], enable[:, 1], vdd)
    settle = settle_time(enable[:, 0], enable[:, 2], t_on, settled[("enable", "vco")], name="enable vco")
    ramp = traces["ramp"]
    ramp_settle = settle_time(ramp[:, 0], ramp[:, 2], 0.0, settled[("ramp", "vco")], name="ramp vco")

    return {
        "start_ratio": ratio,
        "start_ratio_max": max(ratios.values()),
        "settle_ns": settle * 1e9,
        "ramp_settle_us": ramp_settle * 1e6,
        "ibias_vco_ua": working_vco * 1e6,
        "ibias_pump_ua": working_pump * 1e6,
        "ibias_vco_enable_ua": settled[("enable", "vco")] * 1e6,
        "ibias_pump_enable_ua": settled[("enable", "pump")] * 1e6,
        "ibias_vco_ramp_ua": settled[("ramp", "vco")] * 1e6,
        "ibias_pump_ramp_ua": settled[("ramp", "pump")] * 1e6,
        "kick_mv": working_kick * 1e3,
    }, worst


def main():
    environment.report_cpu_time()
    header, netlist, run_dir, corner, vdd = environment.signoff_environment("bias")
    started = time.time()
    working, traces = run(header, netlist, run_dir, vdd)
    results, worst = figures(working, traces, vdd)
    print(f"bias {corner}: least ratio in the {worst[0]} case at the {worst[1]} output",
          file=sys.stderr, flush=True)
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    print(f"run_time_s = {time.time() - started:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, OSError) as error:
        print(f"bias bench: {error}", file=sys.stderr)
        sys.exit(1)
