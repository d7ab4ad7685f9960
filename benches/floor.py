#!/usr/bin/env python3
"""Ring frequency from the search's floor state to the floor's settled state."""

import argparse
import re
import resource
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import characterise  # noqa: E402
import environment  # noqa: E402
from measure import check_run_end, check_run_log, read_wrdata  # noqa: E402
from vco import clock_frequency  # noqa: E402

KIT_CELLS = ("sky130_fd_sc_hd__buf_2",)
BAND = 12
PROBE_STEP = 10e-12
PROBE_STOP = 12e-9
PROBE_SKIP = 2
PROBE_CYCLES = 3
STEP_MARGIN = 1.1
SKIP_EDGES = 5
MEASURED_CYCLES = 30
STEPS_PER_CYCLE = 50
STATES = ("search", "settled")
COLUMNS = ("clk", "pf", "pff", "nf", "nff")
# The floor diodes sit inside ring_bias, the filtered nodes between it and the ring
PROBES = {"clk": "v(clk)", "pf": "v(xvco.xring_bias.pf)", "pff": "v(xvco.pff)",
          "nf": "v(xvco.xring_bias.nf)", "nff": "v(xvco.nff)"}
DRIFT_LIMIT_V = 2e-3
TIMEOUT_S = 600
LONG_RUN_S_PER_S = 2e9
# Read from the start of each line of ngspice's output
FAILURE = re.compile(r"\s*(Error|ERROR|Fatal)\b|.*(error:|simulation\(s\) aborted|Timestep too small|"
                     r"interrupted|no such vector|Unable to open)")


# Measurement

def frequency_change_pct(f_search, f_settled):
    """Signed change of the ring's frequency from the search's state to the settled one, in %."""
    for name, value in (("search", f_search), ("settled", f_settled)):
        if not (np.isfinite(value) and value > 0):
            raise ValueError(f"{name} frequency {value!r} is not a positive number")
    return 100.0 * (f_settled / f_search - 1.0)


def floor_state(data, vdd, t_stop):
    """Frequency, floor offsets and their drift from one run's columns [t, clk, pf, pff, nf, nff].

    The run must reach t_stop, and the offsets pff - pf and nff - nf are taken as
    means over the measured cycles' first and last fifths.
    """
    data = np.asarray(data, dtype=float)
    if data.ndim != 2 or data.shape[1] != 1 + len(COLUMNS) or data.shape[0] < 10:
        raise ValueError(f"run data has shape {data.shape}, expected time and {len(COLUMNS)} columns")
    t = data[:, 0]
    check_run_end(t, t_stop, "floor run", tolerance=1e-6 * t_stop)
    frequency = clock_frequency(t, data[:, 1], vdd, skip_edges=SKIP_EDGES,
                                min_cycles=MEASURED_CYCLES)
    start = t_stop - MEASURED_CYCLES / frequency
    fifth = (t_stop - start) / 5
    early = (t >= start) & (t <= start + fifth)
    late = t >= t_stop - fifth
    offsets = {}
    for name, diode, filtered in (("p", 2, 3), ("n", 4, 5)):
        offset = data[:, filtered] - data[:, diode]
        offsets[name] = (float(np.mean(offset[early])), float(np.mean(offset[late])))
    return frequency, offsets


# Deck

def deck(header, netlist, folder, vdd, settled_run=0.0):
    """A probe of the ring's period, then one run in each floor state: preset high as in
    the search, and preset low from the operating point that the floor settles to."""
    bits = [vdd if (BAND >> bit) & 1 else 0.0 for bit in range(5)]
    lines = characterise.heading("Ring floor bench", header, netlist, folder, KIT_CELLS, vdd)
    lines += [
        f"vbias vddb 0 {vdd:g}",
        "vvss vss 0 0",
        "",
        "* bias and its pump-side load",
        *characterise.driver("bias_en", f"{vdd:g}"),
        "xbias bias_en ibias_pump ibias_vco vmid vddb vss bias",
        "xpumpload ibias_pump ibias_pump vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 "
        "ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "",
        "* controls through kit buffers, the band of the search's middle",
        *characterise.driver("en", f"{vdd:g}"),
        *[line for bit in range(5) for line in characterise.driver(f"band{bit}", f"{bits[bit]:g}")],
        *characterise.driver("preset", f"{vdd:g}"),
        f"vvctrl vctrl 0 {vdd / 2:g}",
        "",
        "xvco vctrl band0 band1 band2 band3 band4 ibias_vco en preset clk vdd vss vco",
        "",
        "* clk loads",
        "xsplit clk split_p split_n vbench vss phase_splitter",
        "xmux clk vss vss vss en vbench mux_out vbench vss clock_mux",
        "",
        "* start the ring from a settled bias instead of its balanced operating point",
        ".ic v(xvco.xring.o1)=0",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "",
        "* probe the period at the fastest step",
        f"tran {PROBE_STEP / 5:g} {PROBE_STOP:g} 0 {PROBE_STEP:g}",
        "let probed = 0",
        f"meas tran probed trig v(clk) val={vdd / 2:g} rise={PROBE_SKIP} "
        f"targ v(clk) val={vdd / 2:g} rise={PROBE_SKIP + PROBE_CYCLES}",
        "if probed <= 0",
        "echo probe failed",
        "quit",
        "end",
        f"let period = probed / {PROBE_CYCLES}",
        f"let tmax = period / {STEPS_PER_CYCLE * STEP_MARGIN:g}",
        f"let tstop = period * {(SKIP_EDGES + MEASURED_CYCLES + 2) * STEP_MARGIN:g}",
        "let tstep = tmax / 5",
        "set tstep_kept = \"$&tstep\"",
        "set tmax_kept = \"$&tmax\"",
        "set tstop_kept = \"$&tstop\"",
        "echo probe $tmax_kept $tstop_kept",
        "destroy all",
    ]
    saved = " ".join(PROBES[name] for name in COLUMNS)
    for state in STATES:
        level = vdd if state == "search" else 0.0
        stop = "$tstop_kept" if state == "search" or not settled_run else f"{settled_run:g}"
        lines += [
            "",
            f"* {state} state",
            f"alter vpreset_source dc = {level:g}",
            f"tran $tstep_kept {stop} 0 $tmax_kept",
            f"wrdata {state}.txt {saved}",
            f"echo state {state} done",
            "destroy all",
        ]
    lines += ["quit", ".endc", ".end"]
    return lines


def probe(output):
    """Maximum step and stop time that the deck's probe chose."""
    for line in output.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "probe":
            try:
                tmax, t_stop = float(words[1]), float(words[2])
            except ValueError:
                raise RuntimeError(f"cannot read the probe line {line.strip()!r}") from None
            if not (tmax > 0 and t_stop > tmax):
                raise RuntimeError(f"probe line {line.strip()!r} holds no run")
            return tmax, t_stop
    raise RuntimeError("the probe of the ring's period did not finish, see floor.log")


def read_states(output, folder, vdd, settled_run=0.0):
    """Frequency and floor offsets of each state from the deck's output and data files."""
    check_run_log(output, "floor deck")
    tmax, t_stop = probe(output)
    for state in STATES:
        if f"state {state} done" not in output:
            raise RuntimeError(f"the {state} run did not finish, see floor.log")
    results = {}
    for state in STATES:
        data = read_wrdata(Path(folder) / f"{state}.txt", single_scale=True)
        stop = t_stop
        if state == "settled" and settled_run > t_stop:
            stop = settled_run
            check_run_end(data[:, 0], stop, f"{state} run", tolerance=1e-6 * stop)
            data = data[data[:, 0] >= stop - t_stop]
        frequency, offsets = floor_state(data, vdd, stop)
        if tmax * frequency * STEPS_PER_CYCLE > 1:
            raise RuntimeError(f"{state}: ring at {frequency / 1e9:.4f} GHz, with a step of "
                               f"{tmax:g} s, under {STEPS_PER_CYCLE} steps a cycle")
        results[state] = (frequency, offsets)
    return results


def main():
    environment.report_cpu_time()
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--settled-run", type=float, default=0.0,
                        help="run the settled state this long, in seconds, and measure its end")
    arguments = parser.parse_args()
    header, netlist, folder, corner, vdd = environment.signoff_environment("floor")
    started = time.time()

    # Run the ring with preset high, then from the floor's own operating point
    for state in STATES:
        (folder / f"{state}.txt").unlink(missing_ok=True)
    timeout = TIMEOUT_S + arguments.settled_run * LONG_RUN_S_PER_S
    output = characterise.simulate(folder, "floor", deck(header, netlist, folder, vdd, arguments.settled_run),
                                   timeout=timeout, failure=FAILURE)

    # Compare the two states
    results = read_states(output, folder, vdd, arguments.settled_run)
    for state, (frequency, offsets) in results.items():
        print(f"floor {corner}: {state} {frequency / 1e9:.4f} GHz, pff - pf "
              f"{offsets['p'][1] * 1e3:.2f} mV, nff - nf {offsets['n'][1] * 1e3:.2f} mV",
              file=sys.stderr, flush=True)
    change = frequency_change_pct(results["search"][0], results["settled"][0])
    drift = max(abs(late - early) for early, late in results["settled"][1].values())
    if drift > DRIFT_LIMIT_V:
        raise RuntimeError(f"the settled floor still moves by {drift * 1e3:.2f} mV over the "
                           f"measured cycles, so the operating point is not its running state")

    print(f"shift_pct = {abs(change):.4g}")
    print(f"change_pct = {change:.4g}")
    print(f"f_search_ghz = {results['search'][0] / 1e9:.6g}")
    print(f"f_settled_ghz = {results['settled'][0] / 1e9:.6g}")
    print(f"pff_offset_mv = {results['settled'][1]['p'][1] * 1e3:.4g}")
    print(f"nff_offset_mv = {results['settled'][1]['n'][1] * 1e3:.4g}")
    print(f"drift_mv = {drift * 1e3:.4g}")
    print(f"run_time_s = {time.time() - started:.1f}")
    print(f"cpu_time_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError) as error:
        print(f"floor bench failed: {error}", file=sys.stderr)
        sys.exit(1)
