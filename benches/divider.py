#!/usr/bin/env python3
"""Divider chain counts over the band-search frequencies and the ring's top frequency at one corner."""

import argparse
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import check_run_end, check_run_log, read_wrdata, rising_edges  # noqa: E402
import environment  # noqa: E402

FREQUENCIES_HZ = (0.5e9, 0.8e9, 1.05e9, 1.6e9)
RATIOS = (("div4", 0, 4), ("div5", 1, 5))
PRESCALE = 2
EDGE = 60e-12
T_DELAY = 0.3e-9
STARTUP_PERIODS = 1
COUNT_PERIODS = 3
STEPS_PER_CYCLE = 50
PERIOD_TOLERANCE = 0.01
KIT_CELLS = ("sky130_fd_sc_hd__clkbuf_4", "sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__dfrtp_1")
RING_SETTLE = 10e-9
RING_FLOOR_HZ = 0.9e9
RING_CEILING_HZ = 2.5e9
SWEEP_HZ = tuple(1e9 * value for value in (1.6, 1.8, 2.0, 2.2, 2.4, 2.6, 2.8, 3.0, 3.2))
LOAD_NODES = ("ma", "mb", "sla", "slb")
NEIGHBOURS = ("bias", "vco", "phase_splitter", "divider45", "clock_mux")
# Cells that the netlist of a run of the divider alone holds drawn
DRAWN_NEIGHBOURS = ("steering_divider", "ring")


# Cases

def case_name(frequency, label):
    """Case label such as 1p6ghz_div5."""
    return f"{frequency / 1e9:g}".replace(".", "p") + "ghz_" + label


def cases(frequencies=FREQUENCIES_HZ, ratios=RATIOS):
    return [(case_name(frequency, label), frequency, five, divide)
            for frequency in frequencies for label, five, divide in ratios]


def top_cases():
    """Cases driven by the ring itself at code 0 with vctrl at vdd."""
    return [(f"top_{label}", five, divide) for label, five, divide in RATIOS]


def ring_stop(divide):
    """Run length that holds the count window down to RING_FLOOR_HZ."""
    return t_stop(RING_FLOOR_HZ, divide) - T_DELAY + RING_SETTLE


def ring_frequency(t, v_clk, vdd, start, stop):
    """Mean frequency of the ring's clk over its rising edges in [start, stop)."""
    edges = rising_edges(t, v_clk, 0.5 * vdd)
    inside = edges[(edges >= start) & (edges < stop)]
    if inside.size < 3:
        raise ValueError(f"ring shows {inside.size} rising edges between {start:g} and {stop:g} s")
    periods = np.diff(inside)
    if np.max(periods) > 1.2 * np.median(periods) or np.min(periods) < 0.8 * np.median(periods):
        raise ValueError("ring period moves by more than 20 % inside the count window")
    return (inside.size - 1) / (inside[-1] - inside[0])


def output_period(frequency, divide):
    return PRESCALE * divide / frequency


def t_start(frequency, divide):
    return T_DELAY + STARTUP_PERIODS * output_period(frequency, divide)


def t_stop(frequency, divide):
    return t_start(frequency, divide) + (COUNT_PERIODS + 2) * output_period(frequency, divide)


# Counting

def count_edges(edges, start, stop):
    """Number of edge times in the half-open window [start, stop)."""
    edges = np.asarray(edges, dtype=float)
    return int(np.count_nonzero((edges >= start) & (edges < stop)))


def window_start(edges, period, start):
    """Start of a count window half a period after the signal's first edge in [start, start + period).

    Keeping the window edges half a period away from the signal's own edges
    makes the count exact for a periodic signal. A signal with no edge there
    is counted from start, so a dead output shows as a count error.
    """
    edges = np.asarray(edges, dtype=float)
    first = edges[(edges >= start) & (edges < start + period)]
    return float(first[0] + 0.5 * period) if first.size else float(start)


def check_input(t, v_in, vdd, frequency, start, stop):
    """Raise unless the bench input has rising edges at its set period through [start, stop)."""
    edges = rising_edges(t, v_in, 0.5 * vdd)
    inside = edges[(edges >= start - 1 / frequency) & (edges < stop + 1 / frequency)]
    if inside.size < 3:
        raise ValueError(f"input shows {inside.size} rising edges between {start:g} and {stop:g} s")
    period = float(np.median(np.diff(inside)))
    if abs(period * frequency - 1) > PERIOD_TOLERANCE:
        raise ValueError(f"input period {period:g} s, expected {1 / frequency:g} s")
    if np.max(np.diff(inside)) > 1.5 / frequency:
        raise ValueError("input misses an edge inside the count window")


def case_errors(t, v_in, v_half, v_out, vdd, frequency, divide, start, periods=COUNT_PERIODS):
    """Count errors (divide-by-2, chain) over periods output periods after start.

    The divide-by-2 must give one rising edge per two input cycles and the
    chain one per PRESCALE * divide input cycles. Each error is the absolute
    difference from the expected count.
    """
    t = np.asarray(t, dtype=float)
    level = 0.5 * vdd
    period_out = output_period(frequency, divide)
    span = periods * period_out

    half_edges = rising_edges(t, v_half, level)
    out_edges = rising_edges(t, v_out, level)

    out_start = window_start(out_edges, period_out, start)
    half_start = window_start(half_edges, PRESCALE / frequency, start)
    end = max(out_start, half_start) + span
    if end > t[-1]:
        raise ValueError(f"count window ends at {end:g} s, after the run's end at {t[-1]:g} s")
    check_input(t, v_in, vdd, frequency, min(out_start, half_start), end)

    half_error = abs(count_edges(half_edges, half_start, half_start + span) - periods * divide)
    out_error = abs(count_edges(out_edges, out_start, out_start + span) - periods)
    return half_error, out_error


def low_level(t, loads, start, stop):
    """Highest of the load nodes' lowest levels in [start, stop), one column a node."""
    t = np.asarray(t, dtype=float)
    inside = (t >= start) & (t < stop)
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"no samples between {start:g} and {stop:g} s")
    return float(np.max(np.min(np.asarray(loads, dtype=float)[inside], axis=0)))


# Deck

def neighbours(netlist):
    """Include lines for the schematic blocks around a netlist that holds the divider and the drawn ring.

    The ring must come drawn, since its schematic carries no wiring and runs
    far faster than the ring that the divider sees.
    """
    text = environment.netlist_text(netlist)
    for cell in DRAWN_NEIGHBOURS:
        if not environment.defines(text, cell):
            raise ValueError(f"{netlist} does not define {cell}")
    lines = []
    for path in environment.schematics(NEIGHBOURS):
        if path.stem in DRAWN_NEIGHBOURS:
            continue
        if environment.defines(text, path.stem):
            raise ValueError(f"{netlist} already defines {path.stem}")
        lines.append(f".include {path}")
    return "\n".join(lines)


def probes():
    return " ".join(f"v(xsteer.{node})" for node in LOAD_NODES)


def deck(header, netlist, extra, vdd, all_cases=None):
    """Deck that runs one transient per case and writes the input, the divide-by-2 and fb."""
    lines = [
        "* Divider chain bench",
        f".include {header}",
        f".include {netlist}",
        extra,
        ".options method=trap",
        "",
        "* supplies, the bench supply feeds drivers and loads",
        "Vvdd vdd 0 {vdd}",
        "Vbench vddx 0 {vdd}",
        "Vvss vss 0 0",
        "",
        "* clock through a kit clock buffer in place of the ring's tap buffer",
        f"Vsrc src 0 pulse(0 {vdd:g} {T_DELAY:g} {EDGE:g} {EDGE:g} 0.44n 1n)",
        "Xbufclk src vss vss vddx vddx clk_in sky130_fd_sc_hd__clkbuf_4",
        "Vfive five_in 0 0",
        "Xbuffive five_in vss vss vddx vddx five sky130_fd_sc_hd__buf_2",
        "",
        "Xsplit clk_in clk_p clk_n vdd vss phase_splitter",
        "Xsteer clk_p clk_n half vdd vss steering_divider",
        "Xdiv half five fb vdd vss divider45",
        "",
        "* fb loads as in the loop, the PFD flip-flop clock and a buffer",
        "Xpfdff fb vddx vddx vss vss vddx vddx pfd_q sky130_fd_sc_hd__dfrtp_1",
        "Xfbbuf fb vss vss vddx vddx fb_buf sky130_fd_sc_hd__buf_2",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
    ]
    for index, (name, frequency, five, divide) in enumerate(all_cases or cases()):
        period = 1 / frequency
        step = period / STEPS_PER_CYCLE
        lines += [
            f"alter @vsrc[pulse] = [ 0 {vdd:g} {T_DELAY:g} {EDGE:g} {EDGE:g} "
            f"{period / 2 - EDGE:.6g} {period:.6g} ]",
            f"alter vfive dc = {vdd * five:g}",
            f"tran {step / 5:.4g} {t_stop(frequency, divide):.6g} 0 {step:.4g}",
            f"wrdata case{index}.txt v(clk_in) v(half) v(fb) {probes()}",
            f"echo case {index} done",
            "destroy all",
        ]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def ring_deck(header, netlist, extra, vdd):
    """Deck in which the ring at its top frequency drives the chain, one transient per ratio.

    The ring, its bias and its clk loads are those of the core. The step is
    fixed by RING_CEILING_HZ because the frequency is known only afterwards.
    """
    step = 1 / (STEPS_PER_CYCLE * RING_CEILING_HZ)
    lines = [
        "* Divider chain driven by the ring at its top frequency",
        f".include {header}",
        f".include {netlist}",
        extra,
        ".options method=trap",
        "",
        "* supplies, the bench supply feeds drivers and loads",
        "Vvdd vdd 0 {vdd}",
        "Vbench vddx 0 {vdd}",
        "Vvss vss 0 0",
        "",
        "* controls through kit buffers, code 0, preset low",
        "Venable en_in 0 {vdd}",
        "Xbufen en_in vss vss vddx vddx en sky130_fd_sc_hd__buf_2",
        "Vlow low_in 0 0",
        "Xbuflow low_in vss vss vddx vddx low sky130_fd_sc_hd__buf_2",
        "Vfive five_in 0 0",
        "Xbuffive five_in vss vss vddx vddx five sky130_fd_sc_hd__buf_2",
        "",
        "* bias with a pump-side diode, ring at code 0 with vctrl at vdd",
        "Xbias en ibias_pump ibias_vco vmid vdd vss bias",
        "Xpumpload ibias_pump ibias_pump vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 "
        "ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "Vvctrl vctrl 0 {vdd}",
        "Xvco vctrl low low low low low ibias_vco en low clk vdd vss vco",
        "",
        "* the core's clk loads, the chain and the clock mux",
        "Xsplit clk clk_p clk_n vdd vss phase_splitter",
        "Xsteer clk_p clk_n half vdd vss steering_divider",
        "Xdiv half five fb vdd vss divider45",
        "Xmux clk vss vss vss en vddx mux_out vdd vss clock_mux",
        "",
        "* fb loads as in the loop, the PFD flip-flop clock and a buffer",
        "Xpfdff fb vddx vddx vss vss vddx vddx pfd_q sky130_fd_sc_hd__dfrtp_1",
        "Xfbbuf fb vss vss vddx vddx fb_buf sky130_fd_sc_hd__buf_2",
        "",
        "* kick the ring off its balanced operating point",
        ".ic v(xvco.xring.o1)=0",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
    ]
    for index, (name, five, divide) in enumerate(top_cases()):
        lines += [
            f"alter vfive dc = {vdd * five:g}",
            f"tran {step / 5:.4g} {ring_stop(divide):.6g} 0 {step:.4g}",
            f"wrdata top{index}.txt v(clk) v(half) v(fb) {probes()}",
            f"echo top {index} done",
            "destroy all",
        ]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def read_case(path, stop):
    """One case's data columns, which must reach the case's stop time."""
    data = read_wrdata(path, single_scale=True)
    if data.shape[1] != 4 + len(LOAD_NODES):
        raise ValueError(f"{Path(path).name} has {data.shape[1]} columns, expected {4 + len(LOAD_NODES)}")
    check_run_end(data[:, 0], stop, Path(path).stem, tolerance=1e-6 * stop)
    return data


def follow_cases(lines, run_dir, marker, stops, on_case, log=None):
    """Hand each finished case of a deck's output lines to on_case and return how many finished.

    Every line is checked for ngspice's abort messages as it comes, so an
    aborted case fails before its partial data are read.
    """
    finished = 0
    for line in lines:
        if log is not None:
            log.write(line)
        check_run_log(line, f"{marker} {finished}")
        words = line.split()
        if len(words) == 3 and words[0] == marker and words[2] == "done":
            index = int(words[1])
            if index != finished:
                raise ValueError(f"{marker} {index} finished after {finished} cases")
            on_case(index, read_case(Path(run_dir) / f"{marker}{index}.txt", stops[index]))
            finished += 1
    return finished


def stream_cases(deck_text, run_dir, name, marker, stops, on_case):
    """Run one deck and hand each case's data columns to on_case as ngspice finishes it.

    The deck writes MARKERn.txt and echoes "MARKER n done" for each case n,
    whose run stops at stops[n].
    """
    for index in range(len(stops)):
        (run_dir / f"{marker}{index}.txt").unlink(missing_ok=True)
    deck_path = run_dir / f"{name}.spice"
    deck_path.write_text(deck_text)
    finished, log_path = environment.run_ngspice(
        deck_path, run_dir, lambda lines, log: follow_cases(lines, run_dir, marker, stops, on_case, log))
    if finished != len(stops):
        raise RuntimeError(f"ngspice finished {finished} of {len(stops)} {marker} cases, see {log_path}")


def run_ring(header, netlist, run_dir, corner, vdd, around=""):
    all_cases = top_cases()
    results, frequencies, levels = {}, [], {}

    def on_case(index, data):
        name, five, divide = all_cases[index]
        start = RING_SETTLE
        frequency = ring_frequency(data[:, 0], data[:, 1], vdd, start, data[-1, 0])
        if frequency > RING_CEILING_HZ:
            raise ValueError(f"ring runs at {frequency:g} Hz, above the step's {RING_CEILING_HZ:g} Hz")
        half_error, out_error = case_errors(
            data[:, 0], data[:, 1], data[:, 2], data[:, 3], vdd, frequency, divide,
            start + output_period(frequency, divide))
        results[name] = (half_error, out_error)
        levels[name] = low_level(data[:, 0], data[:, 4:], start, data[-1, 0])
        frequencies.append(frequency)
        print(f"divider {corner}: {name} at {frequency / 1e9:.4f} GHz  divide-by-2 error "
              f"{half_error}, chain error {out_error}, low level {levels[name]:.3f} V",
              file=sys.stderr, flush=True)

    extra = environment.kit_cells(KIT_CELLS, header, netlist, run_dir) + "\n" + around
    stops = [float(f"{ring_stop(divide):.6g}") for _, _, divide in all_cases]
    stream_cases(ring_deck(header, netlist, extra, vdd), run_dir, "divider_top", "top", stops, on_case)
    return results, min(frequencies), levels


def run(header, netlist, run_dir, corner, vdd, around="", all_cases=None, name="divider"):
    all_cases = all_cases or cases()
    results, levels = {}, {}

    def on_case(index, data):
        case, frequency, five, divide = all_cases[index]
        start = t_start(frequency, divide)
        half_error, out_error = case_errors(
            data[:, 0], data[:, 1], data[:, 2], data[:, 3], vdd, frequency, divide, start)
        results[case] = (half_error, out_error)
        levels[case] = low_level(data[:, 0], data[:, 4:], start, data[-1, 0])
        print(f"divider {corner}: {case}  divide-by-2 error {half_error}, "
              f"chain error {out_error}, low level {levels[case]:.3f} V", file=sys.stderr, flush=True)

    extra = environment.kit_cells(KIT_CELLS, header, netlist, run_dir) + "\n" + around
    stops = [float(f"{t_stop(frequency, divide):.6g}") for _, frequency, _, divide in all_cases]
    stream_cases(deck(header, netlist, extra, vdd, all_cases), run_dir, name, "case", stops, on_case)
    return results, levels


def highest_working(results, all_cases):
    """Highest frequency below the first one whose count is not exact, or 0 if the first fails."""
    highest = 0.0
    for case, frequency, five, divide in sorted(all_cases, key=lambda item: item[1]):
        if sum(results[case]):
            break
        highest = frequency
    return highest


def main(argv=None):
    environment.report_cpu_time()
    parser = argparse.ArgumentParser(description="Divider chain bench")
    parser.add_argument("--alone", action="store_true",
                        help="the netlist holds the divide-by-2 alone; its neighbours come from circuits/")
    parser.add_argument("--sweep", action="store_true",
                        help="divide by 4 from 1.6 to 3.2 GHz and report the highest exact count")
    options = parser.parse_args(argv)

    header, netlist, run_dir, corner, vdd = environment.signoff_environment("divider", levels=not options.alone)
    around = neighbours(netlist) if options.alone else ""
    started = time.time()

    # Sweep the input above the band search
    if options.sweep:
        sweep = cases(SWEEP_HZ, RATIOS[:1])
        results, levels = run(header, netlist, run_dir, corner, vdd, around, sweep, "divider_sweep")
        print(f"f_max_ghz = {highest_working(results, sweep) / 1e9:.6g}")
        print(f"low_level_v = {levels[sweep[0][0]]:.6g}")
        for case, *_ in sweep:
            print(f"low_level_{case}_v = {levels[case]:.6g}")
        print(f"run_time_s = {time.time() - started:.1f}")
        return 0

    results, levels = run(header, netlist, run_dir, corner, vdd, around)
    top_results, f_top, top_levels = run_ring(header, netlist, run_dir, corner, vdd, around)
    results.update(top_results)
    levels.update(top_levels)

    # Figures
    errors = {name: half + out for name, (half, out) in results.items()}
    print(f"count_errors = {sum(1 for value in errors.values() if value)}")
    print(f"f_top_ghz = {f_top / 1e9:.6g}")
    print(f"low_level_v = {levels[cases()[0][0]]:.6g}")
    print(f"low_level_top_v = {max(levels[name] for name, *_ in top_cases()):.6g}")
    for name, value in errors.items():
        print(f"count_{name} = {value}")
    print(f"run_time_s = {time.time() - started:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError) as error:
        print(f"divider bench: {error}", file=sys.stderr)
        sys.exit(1)
