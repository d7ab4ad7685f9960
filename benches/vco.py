#!/usr/bin/env python3
"""VCO band coverage, overlap and gain at one corner."""

import argparse
import os
import re
import resource
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import average_power, check_run_end, check_run_log, read_wrdata, rising_edges  # noqa: E402
import environment  # noqa: E402

KIT_CELLS = ("sky130_fd_sc_hd__buf_2",)
CODES = 32
WINDOW_LOW = 0.45
WINDOW_MARGIN = 0.45
SS_WINDOW_HIGH = 1.26
TARGET_HZ = 1.0e9
KVCO_STEP = 0.1
SKIP_EDGES = 2
MIN_CYCLES = 6
STEPS_PER_CYCLE = 50
SETTLE_TOLERANCE = 0.01
FIRST_PERIOD = 0.5e-9
PROBE_STEPS = 200
PROBE_LEAST_STEPS = 8
PROBE_TRIES = 4
STEP_MARGIN = 1.05
# The first edge comes within a period of the start, so this leaves one spare
RUN_PERIODS = SKIP_EDGES + MIN_CYCLES + 1.5
# Schematic cells whose wire estimates --wire-scale scales
WIRE_CELLS = ("ring_bias",)
# Drawn cells whose extracted capacitance to the substrate --substrate-scale scales
SUBSTRATE_CELLS = ("ring",)
SUBSTRATE = "vss"
CIRCUITS = Path(__file__).resolve().parents[1] / "circuits"
# Cells around a netlist that holds the ring alone, with the vco level that joins it to its bias
NEIGHBOURS = ("ring_bias", "vco", "bias", "phase_splitter", "clock_mux")
WIRE_CAP = re.compile(r"^(cw\S*\s+\S+\s+\S+\s+)(\d+(?:\.\d*)?(?:e[-+]?\d+)?)(f|p)?\s*$", re.I)


# Measurement

def clock_frequency(t, v, vdd, skip_edges=SKIP_EDGES, min_cycles=MIN_CYCLES):
    """Mean frequency from the rising mid-rail crossings after the first skip_edges.

    The clock must swing within 10 % of both rails over the measured cycles,
    show at least min_cycles of them, and run at a steady rate (the mean
    periods of the two halves agree within SETTLE_TOLERANCE), otherwise this
    raises.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    edges = rising_edges(t, v, 0.5 * vdd)
    if edges.size < skip_edges + min_cycles + 1:
        raise ValueError(
            f"{edges.size} rising edges, need {skip_edges} to settle and {min_cycles + 1} to measure")
    edges = edges[skip_edges:]
    measured = t >= edges[0]
    low, high = float(np.min(v[measured])), float(np.max(v[measured]))
    if low > 0.1 * vdd or high < 0.9 * vdd:
        raise ValueError(f"clock swings {low:.3f} to {high:.3f} V, not full swing at vdd = {vdd:g} V")
    periods = np.diff(edges)
    half = periods.size // 2
    early, late = np.mean(periods[:half]), np.mean(periods[-half:])
    if abs(late / early - 1) > SETTLE_TOLERANCE:
        raise ValueError(f"clock has not settled: mean period moves from {early:g} to {late:g} s")
    return (edges.size - 1) / (edges[-1] - edges[0])


def band_range(f_low, f_high):
    """Lowest frequency at the window's low end and highest at its high end, over all codes."""
    f_low = _per_code("f_low", f_low)
    f_high = _per_code("f_high", f_high)
    if f_low.size != f_high.size:
        raise ValueError(f"{f_low.size} low-end and {f_high.size} high-end frequencies")
    return float(np.min(f_low)), float(np.max(f_high))


def overlap_pct(f_low, f_high):
    """Overlap of each code k+1 with code k, 100*(f_high[k+1]/f_low[k] - 1), for k = 0..n-2."""
    f_low = _per_code("f_low", f_low)
    f_high = _per_code("f_high", f_high)
    if f_low.size != f_high.size:
        raise ValueError(f"{f_low.size} low-end and {f_high.size} high-end frequencies")
    if f_low.size < 2:
        raise ValueError("need at least two codes for an overlap")
    return 100.0 * (f_high[1:] / f_low[:-1] - 1.0)


def worst_overlap(f_low, f_high):
    """Smallest overlap over adjacent codes and the faster code k of that pair."""
    overlaps = overlap_pct(f_low, f_high)
    k = int(np.argmin(overlaps))
    return float(overlaps[k]), k


def code_steps_pct(frequencies):
    """Step from each code k to the slower code k+1, 100*(f[k]/f[k+1] - 1)."""
    frequencies = _per_code("frequencies", frequencies, minimum=2)
    return 100.0 * (frequencies[:-1] / frequencies[1:] - 1.0)


def nearest_code(codes, frequencies, target=TARGET_HZ):
    """Code whose frequency lies nearest target."""
    codes = np.asarray(codes)
    frequencies = _per_code("frequencies", frequencies, minimum=1)
    if codes.size != frequencies.size:
        raise ValueError(f"{codes.size} codes and {frequencies.size} frequencies")
    return int(codes[int(np.argmin(np.abs(frequencies - target)))])


def gain_and_crossing(vctrl, frequencies, v_center, target=TARGET_HZ):
    """Slope df/dvctrl at v_center (central difference) and the vctrl where f = target.

    vctrl must be increasing and frequencies must rise with it. The crossing
    is linearly interpolated and raises when target lies outside the points.
    """
    vctrl = _per_code("vctrl", vctrl, minimum=3)
    frequencies = _per_code("frequencies", frequencies, minimum=3)
    if vctrl.size != frequencies.size:
        raise ValueError(f"{vctrl.size} vctrl points and {frequencies.size} frequencies")
    if np.any(np.diff(vctrl) <= 0):
        raise ValueError("vctrl points are not increasing")
    if np.any(np.diff(frequencies) <= 0):
        raise ValueError("frequency does not rise with vctrl")
    match = np.nonzero(np.isclose(vctrl[1:-1], v_center, atol=1e-6))[0]
    if match.size != 1:
        raise ValueError(f"no interior point at vctrl = {v_center:g} V")
    i = match[0] + 1
    gain = (frequencies[i + 1] - frequencies[i - 1]) / (vctrl[i + 1] - vctrl[i - 1])
    if not frequencies[0] <= target <= frequencies[-1]:
        raise ValueError(
            f"{target:g} Hz lies outside {frequencies[0]:g} to {frequencies[-1]:g} Hz")
    crossing = float(np.interp(target, frequencies, vctrl))
    return float(gain), crossing


def _per_code(name, values, minimum=1):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not numeric: {error}") from None
    if array.ndim != 1 or array.size < minimum:
        raise ValueError(f"{name} needs at least {minimum} values in one dimension")
    if not np.all(np.isfinite(array)) or np.any(array <= 0):
        raise ValueError(f"{name} holds a missing, non-finite or non-positive value")
    return array


# Netlist

class NoWireEstimates(ValueError):
    pass


def scale_wires(text, cell, scale):
    """Netlist text with every cw* capacitor of subcircuit cell multiplied by scale.

    Raises when the subcircuit is missing or one of its wire capacitors has a
    value that is not a plain number with an f or p suffix.
    """
    if scale <= 0:
        raise ValueError(f"wire scale {scale:g} is not positive")
    lines = text.splitlines()
    inside, found, scaled = False, False, 0
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == cell.lower():
            inside, found = True, True
            continue
        if inside and words and words[0].lower() == ".ends":
            inside = False
            continue
        if inside and words and words[0].lower().startswith("cw"):
            match = WIRE_CAP.match(line.strip())
            if not match:
                raise ValueError(f"wire capacitor not understood: {line.strip()}")
            value = float(match.group(2)) * scale
            lines[index] = f"{match.group(1)}{value:.6g}{match.group(3) or ''}"
            scaled += 1
    if not found:
        raise ValueError(f"subcircuit {cell} not found")
    if scaled == 0:
        raise NoWireEstimates(f"subcircuit {cell} has no wire capacitors")
    return "\n".join(lines) + "\n"


def scale_cells(text, cells, scale):
    """Netlist text with the wire estimates of cells scaled, and the cells that had some.

    A cell without cw* lines is left as it is, but every cell must be in the
    netlist and at least one must have estimates. Magic names its extracted
    capacitors Cw0, Cw1 and so on, so a drawn cell must not be among cells.
    """
    scaled = []
    for cell in cells:
        try:
            text = scale_wires(text, cell, scale)
        except NoWireEstimates:
            continue
        scaled.append(cell)
    if not scaled:
        raise ValueError(f"none of {', '.join(cells)} has wire capacitors to scale")
    return text, scaled


def scale_substrate(text, cell, scale):
    """Netlist text with every capacitor of subcircuit cell that ends on the substrate multiplied by scale.

    The drawn cells tie the substrate to vss. Raises when the subcircuit is
    missing, holds no such capacitor, or one has a value that is not a number.
    """
    if scale <= 0:
        raise ValueError(f"substrate scale {scale:g} is not positive")
    lines = text.splitlines()
    inside, found, scaled = False, False, 0
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == cell.lower():
            inside, found = True, True
            continue
        if inside and words and words[0].lower() == ".ends":
            inside = False
            continue
        if inside and words and words[0][0] in "cC" and SUBSTRATE in words[1:3]:
            if len(words) != 4:
                raise ValueError(f"capacitor not understood: {line.strip()}")
            try:
                value = float(words[3])
            except ValueError:
                raise ValueError(f"capacitor not understood: {line.strip()}") from None
            lines[index] = " ".join(words[:3] + [f"{value * scale:.6g}"])
            scaled += 1
    if not found:
        raise ValueError(f"subcircuit {cell} not found")
    if scaled == 0:
        raise ValueError(f"subcircuit {cell} has no capacitor to {SUBSTRATE}")
    return "\n".join(lines) + "\n"


# Deck

def window(corner, vdd):
    high = SS_WINDOW_HIGH if corner == "ss" else vdd - WINDOW_MARGIN
    return WINDOW_LOW, high


def probe(index, vdd):
    """Control lines that find the period of point index from short runs of its own.

    The first try runs for four periods of the point before, which shows two
    rising edges of a ring up to about twice as slow. A try with fewer edges
    runs again four times as long, and one whose ring runs far faster than
    its step was sized for runs again from the period it found, so any code
    is found whatever the code before it.

    A probe takes 50 steps a cycle of the ring it was sized for, as every run
    of the bench does. Its period only sizes the measured run, whose step is
    checked against the frequency that run measures.
    """
    level = f"{vdd / 2:g}"
    edge = f"v(clk) val={level}"
    # characterise/ring.py drops each probe by its first and last lines, so keep them
    return [
        "let period = period * 4",
        "let probe_tries = 0",
        "let probed = 0",
        f"dowhile probed = 0 and probe_tries < {PROBE_TRIES}",
        f"let tmax = period / {PROBE_STEPS}",
        "let tstep = tmax / 5",
        "tran $&tstep $&period 0 $&tmax",
        f"let above = v(clk) gt {level}",
        "let samples = length(above)",
        "let rises = mean((above[1,samples-1] - above[0,samples-2]) gt 0) * (samples - 1)",
        "if rises > 2",
        f"meas tran cycles trig {edge} rise=1 targ {edge} rise=3",
        "let probed = cycles / 2",
        "end",
        "if rises = 2",
        f"meas tran cycles trig {edge} rise=1 targ {edge} rise=2",
        "let probed = cycles",
        "end",
        "if rises < 2",
        "let period = period * 4",
        "end",
        f"if probed > 0 and probed < period / {PROBE_LEAST_STEPS}",
        "let period = probed * 4",
        "let probed = 0",
        "end",
        "destroy all",
        "let probe_tries = probe_tries + 1",
        "end",
        "if probed = 0",
        f"echo point {index} probe found no period",
        "quit",
        "end",
        "let period = probed",
        "set period_kept = \"$&period\"",
        "destroy all",
        "let period = $period_kept",
    ]


def neighbours(netlist):
    """Include lines for the schematic cells around a netlist that holds the ring alone, and the kit cells they use."""
    text = Path(netlist).read_text()
    if not re.search(r"(?im)^\.subckt\s+ring\s", text):
        raise ValueError(f"{netlist} does not define ring")
    lines, kit = [], set()
    for name in NEIGHBOURS:
        if re.search(rf"(?im)^\.subckt\s+{name}\s", text):
            raise ValueError(f"{netlist} already defines {name}")
        path = CIRCUITS / (name + ".spice")
        lines.append(f".include {path}")
        kit.update(re.findall(r"sky130_fd_sc_hd__\w+", path.read_text()))
    return "\n".join(lines), tuple(sorted(kit))


def deck(header, netlist, vdd, points, around="", kit=()):
    """Deck that runs one transient per (code, vctrl) point and writes clk and the supply current.

    Each point runs a short probe of its own period first, and its measured
    run takes its step and length from that period. around holds include
    lines for cells that the netlist lacks, and kit the kit cells that they use.
    """
    lines = [
        "* VCO bench",
        f".include {header}",
        f".include {netlist}",
        around,
        environment.kit_cells(KIT_CELLS + tuple(kit), header, netlist, Path(os.environ["SIGNOFF_DIR"]).resolve()),
        ".options method=trap klu",
        "",
        "* supplies, the bench supply feeds drivers and loads",
        "Vvdd vdd 0 {vdd}",
        "Vbias vddb 0 {vdd}",
        "Vbench vddx 0 {vdd}",
        "Vvss vss 0 0",
        "",
        "* bias and its pump-side load",
        "Vbias_enable bias_en_in 0 {vdd}",
        "Xbufbias bias_en_in vss vss vddx vddx bias_en sky130_fd_sc_hd__buf_2",
        "Xbias bias_en ibias_pump ibias_vco vmid vddb vss bias",
        "Xpumpload ibias_pump ibias_pump vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 "
        "ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "",
        "* controls through kit buffers",
        "Venable en_in 0 {vdd}",
        "Xbufen en_in vss vss vddx vddx en sky130_fd_sc_hd__buf_2",
    ]
    for bit in range(5):
        lines.append(f"Vband{bit} band{bit}_in 0 0")
        lines.append(f"Xbufb{bit} band{bit}_in vss vss vddx vddx band{bit} sky130_fd_sc_hd__buf_2")
    # Keep preset low, so the floor filter starts from its own operating point, where it runs in lock
    lines += [
        "Vpreset preset_in 0 0",
        "Xbufpreset preset_in vss vss vddx vddx preset sky130_fd_sc_hd__buf_2",
        "Vvctrl vctrl 0 0.9",
        "",
        "Xvco vctrl band0 band1 band2 band3 band4 ibias_vco en preset clk vdd vss vco",
        "",
        "* clk loads, on the bench supply",
        "Xsplit clk split_p split_n vddx vss phase_splitter",
        "Xmux clk vss vss vss en vddx mux_out vddx vss clock_mux",
        "",
        "* start the ring from a settled bias instead of its balanced operating point",
        ".ic v(xvco.xring.o1)=0",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "save v(clk) i(vvdd)",
        f"let period = {FIRST_PERIOD:g}",
    ]
    for index, (code, vctrl) in enumerate(points):
        lines.append("")
        for bit in range(5):
            lines.append(f"alter vband{bit} dc = {vdd if (code >> bit) & 1 else 0:g}")
        lines.append(f"alter vvctrl dc = {vctrl:.6g}")
        lines += probe(index, vdd)
        lines += [
            f"let tmax = period / {STEP_MARGIN * STEPS_PER_CYCLE:g}",
            f"let tstop = {STEP_MARGIN * RUN_PERIODS:g} * period",
            "let tstep = tmax / 5",
            "tran $&tstep $&tstop 0 $&tmax",
            "set tmax_kept = \"$&tmax\"",
            "set tstop_kept = \"$&tstop\"",
            f"wrdata point{index}.txt v(clk) i(vvdd)",
            f"echo point {index} done $tmax_kept $tstop_kept",
            "destroy all",
        ]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def finished_point(line):
    """Index, maximum step and stop time from a point's done line, or None for any other line."""
    words = line.split()
    if len(words) != 5 or words[0] != "point" or words[2] != "done":
        return None
    try:
        return int(words[1]), float(words[3]), float(words[4])
    except ValueError:
        raise ValueError(f"cannot read the line {line.strip()!r}") from None


def point_frequency(index, data, tmax, tstop, on_point):
    """Frequency that on_point finds in one point's data, once the data reach the stop time."""
    check_run_end(data[:, 0], tstop, f"point {index}", tolerance=1e-3 * tmax)
    frequency = on_point(index, data)
    if tmax > 1 / (STEPS_PER_CYCLE * frequency):
        raise ValueError(f"point {index}: max step {tmax:g} s exceeds 1/{STEPS_PER_CYCLE} "
                         f"of the period at {frequency:g} Hz")
    return frequency


def follow_points(lines, run_dir, on_point, log=None):
    """Frequencies that on_point finds in each finished point of a deck's output lines.

    Every line is checked for ngspice's abort messages as it comes, so an
    aborted point fails before its partial data are read.
    """
    results = []
    for line in lines:
        if log is not None:
            log.write(line)
        check_run_log(line, f"point {len(results)}")
        if "probe found no period" in line:
            raise ValueError(line.strip())
        finished = finished_point(line)
        if finished is None:
            continue
        index, tmax, tstop = finished
        if index != len(results):
            raise ValueError(f"point {index} finished after {len(results)} points")
        data = read_wrdata(Path(run_dir) / f"point{index}.txt", single_scale=True)
        results.append(point_frequency(index, data, tmax, tstop, on_point))
    return results


def run_points(header, netlist, run_dir, vdd, points, name, on_point, text=None):
    """Run the points' deck, or the given deck text, handing each point to on_point."""
    run_dir = Path(run_dir)
    for index in range(len(points)):
        (run_dir / f"point{index}.txt").unlink(missing_ok=True)
    deck_path = run_dir / f"{name}.spice"
    deck_path.write_text(deck(header, netlist, vdd, points) if text is None else text)
    results, log_path = environment.run_ngspice(
        deck_path, run_dir, lambda lines, log: follow_points(lines, run_dir, on_point, log))
    if len(results) != len(points):
        raise RuntimeError(f"ngspice finished {len(results)} of {len(points)} points, see {log_path}")
    return results


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)


def main():
    environment.report_cpu_time()
    parser = argparse.ArgumentParser(description="VCO band coverage, overlap and gain at one corner")
    parser.add_argument("--wire-scale", type=float, default=1.0,
                        help=f"factor on every wire capacitor of {' and '.join(WIRE_CELLS)}, "
                             "where they are schematics")
    parser.add_argument("--substrate-scale", type=float, default=1.0,
                        help=f"factor on the extracted capacitance to the substrate of {' and '.join(SUBSTRATE_CELLS)}")
    parser.add_argument("--alone", action="store_true",
                        help="the netlist holds the ring alone; its bias and loads come from circuits/")
    parser.add_argument("--top", action="store_true",
                        help="run only code 0 at the high end of the window, and print its frequency")
    arguments = parser.parse_args()
    if arguments.alone and not arguments.top:
        parser.error("--alone runs only with --top")
    header, netlist, run_dir, corner, vdd = environment.signoff_environment("vco", levels=not arguments.alone)
    low, high = window(corner, vdd)
    started = time.time()

    # Run the fastest band alone, at the high end of the window
    if arguments.top:
        around, kit = neighbours(netlist) if arguments.alone else ("", ())
        points = [(0, high)]

        def on_top(index, data):
            frequency = clock_frequency(data[:, 0], data[:, 1], vdd)
            print(f"vco {corner}: code  0  {frequency / 1e9:.4f} GHz at {high:.2f} V", file=sys.stderr, flush=True)
            return frequency

        text = deck(header, netlist, vdd, points, around, kit)
        f_top = run_points(header, netlist, run_dir, vdd, points, "top", on_top, text)[0]
        report({"f_top_ghz": f_top / 1e9, "window_high_v": high, "run_time_s": time.time() - started})
        return

    # Scale the wire estimates and the extracted substrate capacitance in a copy of the netlist
    if arguments.wire_scale != 1.0 or arguments.substrate_scale != 1.0:
        text = environment.netlist_text(netlist)
        if arguments.wire_scale != 1.0:
            text, scaled = scale_cells(text, WIRE_CELLS, arguments.wire_scale)
            print(f"vco {corner}: wire estimates of {' and '.join(scaled)} scaled by {arguments.wire_scale:g}",
                  file=sys.stderr, flush=True)
        if arguments.substrate_scale != 1.0:
            for cell in SUBSTRATE_CELLS:
                text = scale_substrate(text, cell, arguments.substrate_scale)
            print(f"vco {corner}: capacitance to the substrate of {' and '.join(SUBSTRATE_CELLS)} "
                  f"scaled by {arguments.substrate_scale:g}", file=sys.stderr, flush=True)
        copy = run_dir / "netlist_wires.spice"
        copy.write_text(text)
        netlist = copy

    # Sweep the codes up at the low end of the window and down at the high end
    points = [(code, low) for code in range(CODES)] + [(code, high) for code in reversed(range(CODES))]
    f_ends = np.zeros((CODES, 2))

    def on_end(index, data):
        frequency = clock_frequency(data[:, 0], data[:, 1], vdd)
        code, vctrl = points[index]
        f_ends[code, int(vctrl == high)] = frequency
        if vctrl == high:
            print(f"vco {corner}: code {code:2d}  {f_ends[code, 0] / 1e9:.4f} GHz at {low:.2f} V, "
                  f"{f_ends[code, 1] / 1e9:.4f} GHz at {high:.2f} V", file=sys.stderr, flush=True)
        else:
            print(f"vco {corner}: code {code:2d}  {frequency / 1e9:.4f} GHz at {low:.2f} V",
                  file=sys.stderr, flush=True)
        return frequency

    run_points(header, netlist, run_dir, vdd, points, "bands", on_end)
    f_low_ghz, f_high_ghz = band_range(f_ends[:, 0] / 1e9, f_ends[:, 1] / 1e9)
    overlap_min, overlap_code = worst_overlap(f_ends[:, 0], f_ends[:, 1])

    # Print the band figures before the gain runs, which need a band that reaches 1 GHz
    report({
        "f_low_ghz": f_low_ghz,
        "f_high_ghz": f_high_ghz,
        "overlap_min_pct": overlap_min,
        "overlap_min_code": overlap_code,
        "step_min_pct": float(np.min(code_steps_pct(f_ends[:, 0]))),
        "step_max_pct": float(np.max(code_steps_pct(f_ends[:, 0]))),
        "tuning_min_pct": float(np.min(100 * (f_ends[:, 1] / f_ends[:, 0] - 1))),
        "window_low_v": low,
        "window_high_v": high,
        "wire_scale": arguments.wire_scale,
        "substrate_scale": arguments.substrate_scale,
    })

    # Measure the estimate's code and its neighbours at vdd/2, and the estimate's code on either side
    center = 0.5 * vdd
    estimate = f_ends[:, 0] + (f_ends[:, 1] - f_ends[:, 0]) * (center - low) / (high - low)
    guess = nearest_code(np.arange(CODES), estimate)
    candidates = [code for code in (guess - 1, guess, guess + 1) if 0 <= code < CODES]
    sides = (center - KVCO_STEP, center + KVCO_STEP)
    found = {}

    def measure_points(points, name):
        def on_gain(index, data):
            code, vctrl = points[index]
            frequency = clock_frequency(data[:, 0], data[:, 1], vdd)
            power = average_power(data[:, 0], data[:, 2], vdd, data[-1, 0] / 3, data[-1, 0])
            found[(code, vctrl)] = frequency, power
            print(f"vco {corner}: code {code:2d}  {frequency / 1e9:.4f} GHz at {vctrl:.2f} V",
                  file=sys.stderr, flush=True)
            return frequency

        run_points(header, netlist, run_dir, vdd, points, name, on_gain)

    measure_points([(code, center) for code in candidates] + [(guess, vctrl) for vctrl in sides], "gain")
    code_1ghz = nearest_code(candidates, [found[(code, center)][0] for code in candidates])

    # Measure the gain on either side of the code nearest 1 GHz, where it is not the estimate's
    if code_1ghz != guess:
        measure_points([(code_1ghz, vctrl) for vctrl in sides], "gain_nearest")
    vctrl = np.array([low, sides[0], center, sides[1], high])
    frequencies = np.array([f_ends[code_1ghz, 0], *(found[(code_1ghz, v)][0] for v in vctrl[1:4]),
                            f_ends[code_1ghz, 1]])
    kvco, vctrl_1ghz = gain_and_crossing(vctrl, frequencies, center)

    # Figures of the gain
    report({
        "code_1ghz": code_1ghz,
        "f_code_1ghz_ghz": found[(code_1ghz, center)][0] / 1e9,
        "kvco_mhz_per_v": kvco / 1e6,
        "vctrl_1ghz_v": vctrl_1ghz,
        "power_mw": found[(code_1ghz, center)][1] * 1e3,
        "run_time_s": time.time() - started,
        "cpu_time_s": resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime,
    })


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError) as error:
        print(f"vco bench failed: {error}", file=sys.stderr)
        sys.exit(1)
