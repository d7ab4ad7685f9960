"""Noise sources of the ring, pump, filter resistor and bias path."""

import math
import numbers
import re
import resource
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import environment  # noqa: E402
import measure as waveforms  # noqa: E402

BOLTZMANN = 1.380649e-23
GRID = np.logspace(3, 9, 61)
KIT_CELLS = ("sky130_fd_sc_hd__buf_2",)
RING_CELLS = ("bias", "vco", "phase_splitter", "clock_mux")
PUMP_CELLS = ("bias", "pfd", "charge_pump")
F_REF = 100e6
EDGE = 60e-12

# ring transients
STEPS_FREQUENCY = 50
STEPS_JITTER = 200
SETTLE_CYCLES = 12
MEASURE_CYCLES = 20
NUDGE_VOLTAGE = 0.01
PROBE_CURRENT = 1e-9
NUDGE_VCTRL = 0.01
PERIOD_GUESS = 0.9e-9
KVCO_AGREEMENT = 0.1

# charge kicks
KICKS = 30
LINEARITY_KICKS = 8
KICK_SMALL = 2e-15
KICK_LARGE = 5e-15
KICK_CYCLES = 5
KICK_SKIP = 2
KICK_SETTLE = 8
KICK_WIDTH = 1 / 20
LINEARITY_LIMIT = 0.1

# frozen cycle
FROZEN_POINTS = 30
FLICKER_FIT = (1e3, 1e6)
WHITE_AT = 1e7
HARMONICS = FROZEN_POINTS // 2

# pump
PUMP_CYCLES = 5


# Netlist

@dataclass
class Device:
    name: str
    nodes: list
    model: str

    @property
    def kind(self):
        if "fet" in self.model:
            return "fet"
        if "res" in self.model:
            return "res"
        if "cap" in self.model:
            return "cap"
        return "other"

    @property
    def drain(self):
        return self.nodes[0]

    @property
    def gate(self):
        return self.nodes[1]

    @property
    def source(self):
        return self.nodes[2]


@dataclass
class Cell:
    name: str
    ports: list
    devices: list = field(default_factory=list)


def read_cells(text):
    """Subcircuits of a SPICE netlist, with continuation lines joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError(f"continuation with no line before it: {raw!r}")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())

    cells, current = {}, None
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise ValueError(f"subcircuit with no name: {line!r}")
            current = Cell(words[1], [word for word in words[2:] if "=" not in word])
            cells[current.name] = current
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword[0] in "xmrc":
            nodes = [word for word in words[1:] if "=" not in word]
            if keyword[0] in "xm":
                if len(nodes) < 2:
                    raise ValueError(f"instance without nodes and model: {line!r}")
                current.devices.append(Device(keyword, nodes[:-1], nodes[-1]))
            else:
                model = "resistor" if keyword[0] == "r" else "capacitor"
                current.devices.append(Device(keyword, nodes[:2], model))
    return cells


def flatten(cells, name):
    """Cell name with every instance of another cell of the netlist opened into its devices.

    An opened device is named by its instance path (xring.xphf1) and an inner
    net by its instance and its own name (xring.o1), as ngspice names them
    below the cell. A port takes the net that its instance joins it to.
    """
    by_name = {cell.name.lower(): cell for cell in cells.values()}
    top = by_name[name.lower()]
    flat = Cell(top.name, list(top.ports))

    # Open each instance of a netlist cell in place, down to the devices
    def add(cell, prefix, joined, trail):
        for device in cell.devices:
            nodes = [joined.get(node, node if node == "0" else prefix + node) for node in device.nodes]
            inner = by_name.get(device.model.lower()) if device.name.startswith("x") else None
            if inner is None:
                flat.devices.append(Device(prefix + device.name, nodes, device.model))
                continue
            if inner.name.lower() in trail:
                raise ValueError(f"{inner.name} instantiates itself below {top.name}")
            if len(nodes) != len(inner.ports):
                raise ValueError(f"{prefix + device.name} joins {len(nodes)} nets to the "
                                 f"{len(inner.ports)} ports of {inner.name}")
            add(inner, f"{prefix}{device.name}.", dict(zip(inner.ports, nodes)),
                trail | {inner.name.lower()})

    add(top, "", {}, {top.name.lower()})
    return flat


def channel(device):
    """Drain and source, in either order, since an extractor may swap them."""
    return device.drain, device.source


def ring_nodes(cell):
    """The odd cycle of nodes in which each node drives the next through a gate."""
    rails = {"vdd", "vss"}
    drives = {}
    for device in cell.devices:
        if device.kind == "fet" and device.gate not in rails:
            for end in channel(device):
                if end not in rails:
                    drives.setdefault(device.gate, set()).add(end)

    # Search from every node for the shortest cycle back to it
    found = None
    for start in sorted(drives):
        paths = [[start]]
        for _ in range(9):
            grown = []
            for path in paths:
                for node in sorted(drives.get(path[-1], ())):
                    if node == start and len(path) >= 3:
                        if found is None or len(path) < len(found):
                            found = path
                    elif node not in path:
                        grown.append(path + [node])
            paths = grown
    if found is None or len(found) % 2 == 0:
        raise ValueError(f"no odd ring of three or more stages in {cell.name}")

    # Start the ring at the stage with the lowest name, in the direction of propagation
    first = found.index(min(found))
    return found[first:] + found[:first]


@dataclass
class RingPaths:
    nodes: list            # ring nodes in order of propagation
    inverters: list        # devices with gate and drain on the ring
    starving: list         # headers and footers, (device, ring node of their stage)
    gates: list            # nets that bias the starving devices
    current_path: set      # names of every device that sets the ring's current


def ring_paths(cell):
    """Ring nodes, the devices that starve each stage and every device behind their gates."""
    rails = {"vdd", "vss"}
    nodes = ring_nodes(cell)
    fets = [device for device in cell.devices if device.kind == "fet"]
    inverters = [device for device in fets
                 if device.gate in nodes and any(end in nodes for end in channel(device))]
    stage_of = {}
    for device in inverters:
        drain, source = channel(device) if device.drain in nodes else channel(device)[::-1]
        if source not in rails:
            stage_of[source] = drain
    starving = [(device, stage_of[next(end for end in channel(device) if end in stage_of)])
                for device in fets
                if device not in inverters and any(end in stage_of for end in channel(device))]
    if not starving:
        raise ValueError(f"no header or footer found in {cell.name}")
    gates = sorted({device.gate for device, _ in starving})

    # Follow the bias nets upstream through drains, gates and resistors
    upstream, queue = set(), list(gates)
    while queue:
        net = queue.pop()
        if net in upstream or net in rails or net in nodes:
            continue
        upstream.add(net)
        for device in cell.devices:
            if device.kind == "fet" and net in (device.drain, device.source) \
                    and device.gate not in nodes:
                queue += [device.gate, device.source, device.drain]
            elif device.kind == "res" and net in device.nodes[:2]:
                queue += device.nodes[:2]
    current_path = {device.name for device in cell.devices
                    if device.kind in ("fet", "res")
                    and any(node in upstream for node in device.nodes[:3])
                    and not (device.kind == "fet" and any(end in nodes for end in channel(device)))}
    current_path |= {device.name for device, _ in starving}
    return RingPaths(nodes, inverters, starving, gates, current_path)


def series_resistor(cell, port):
    """Far end of the resistor chain that leaves port."""
    resistors = [device for device in cell.devices if device.kind == "res"]
    chain, net = [], port
    for _ in range(len(resistors)):
        step = [device for device in resistors if net in device.nodes[:2] and device not in chain]
        if len(step) != 1:
            break
        chain.append(step[0])
        a, b = step[0].nodes[:2]
        net = b if a == net else a
    if not chain:
        raise ValueError(f"no series resistor at {port} in {cell.name}")
    return net, [device.name for device in chain]


# Impulse sensitivity

def kick_shifts(edges, kick_times, period, skip=KICK_SKIP, span=KICK_CYCLES):
    """Phase shift (rad) that each kick leaves on the rising edges of its node.

    The edge times less n periods form a staircase that steps at each kick.
    Each step is fitted as the jump between two arcs of one parabola, through
    the edges before the kick and those from skip cycles after it. The
    parabola takes up the slow drift of the period, which in the ring still
    reaches tens of femtoseconds a cycle when the kicks start. An edge that
    comes earlier is a phase advance, so a positive shift.
    """
    edges = np.asarray(edges, dtype=float)
    kick_times = np.asarray(kick_times, dtype=float)
    if edges.ndim != 1 or kick_times.ndim != 1 or kick_times.size == 0:
        raise ValueError("edges and kick times must be non-empty lists")
    if not (np.all(np.isfinite(edges)) and np.all(np.isfinite(kick_times))):
        raise ValueError("edges or kick times hold a missing value")
    if np.any(np.diff(edges) <= 0) or np.any(np.diff(kick_times) <= 0):
        raise ValueError("edges and kick times must increase")
    if not (period > 0 and math.isfinite(period)):
        raise ValueError(f"period must be positive, got {period!r}")
    if np.any(np.abs(np.diff(edges) / period - 1) > 0.25):
        raise ValueError("an edge is missing or extra: the edge spacing is not one period")

    cycles = np.arange(edges.size)
    residual = edges - period * cycles
    bounds = np.concatenate([[edges[0] - period], kick_times, [edges[-1] + period]])
    shifts = []
    for index, kick in enumerate(kick_times):
        begin = max(bounds[index] + (skip * period if index > 0 else 0.0), kick - span * period)
        end = min(bounds[index + 2], kick + (skip + span) * period)
        before = (edges > begin) & (edges < kick)
        after = (edges > kick + skip * period) & (edges < end)
        if np.count_nonzero(before) < 3 or np.count_nonzero(after) < 2:
            raise ValueError(f"too few clean edges around kick {index}")
        use = before | after
        centre = (kick - edges[0]) / period
        offset = cycles[use] - centre
        columns = np.column_stack([np.ones(offset.size), offset, offset ** 2,
                                   after[use].astype(float)])
        solution, *_ = np.linalg.lstsq(columns, residual[use], rcond=None)
        shifts.append(-2 * math.pi * solution[3] / period)
    return np.array(shifts)


def kick_phases(edges, kick_times, period):
    """Phase (rad, 0 to 2 pi) of each kick after the rising edge before it."""
    edges = np.asarray(edges, dtype=float)
    phases = []
    for time in kick_times:
        before = edges[edges <= time]
        if before.size == 0:
            raise ValueError(f"kick at {time:g} s comes before the first edge")
        phases.append(2 * math.pi * (((time - before[-1]) / period) % 1.0))
    return np.array(phases)


@dataclass
class Isf:
    """Impulse sensitivity of one node in rad per coulomb, periodic and linear between kicks."""

    phases: np.ndarray
    values: np.ndarray

    def __call__(self, phase):
        return np.interp(np.mod(phase, 2 * math.pi), self.phases, self.values, period=2 * math.pi)

    def rms(self):
        grid = np.linspace(0, 2 * math.pi, 720, endpoint=False)
        return math.sqrt(float(np.mean(self(grid) ** 2)))


def isf_from_kicks(phases, sensitivities, widest_gap=2 * math.pi / 8):
    """ISF through the phase shift per charge of kicks spread over the cycle."""
    phases = np.asarray(phases, dtype=float)
    sensitivities = np.asarray(sensitivities, dtype=float)
    if phases.shape != sensitivities.shape or phases.ndim != 1 or phases.size < 4:
        raise ValueError("need equal-length lists of at least four phases and sensitivities")
    if not (np.all(np.isfinite(phases)) and np.all(np.isfinite(sensitivities))):
        raise ValueError("phases or sensitivities hold a missing value")
    if np.any(phases < 0) or np.any(phases >= 2 * math.pi):
        raise ValueError("phases must lie in 0 to 2 pi")
    order = np.argsort(phases)
    phases, sensitivities = phases[order], sensitivities[order]
    gaps = np.diff(np.concatenate([phases, [phases[0] + 2 * math.pi]]))
    if np.max(gaps) > widest_gap:
        raise ValueError(f"kicks leave a gap of {np.max(gaps):.2f} rad in the cycle")
    return Isf(phases, sensitivities)


def linearity_error(isf, phases, sensitivities):
    """RMS departure of larger kicks' shift per charge from the ISF, over the ISF's RMS."""
    phases = np.asarray(phases, dtype=float)
    sensitivities = np.asarray(sensitivities, dtype=float)
    if phases.shape != sensitivities.shape or phases.size == 0:
        raise ValueError("need a phase for every larger kick")
    if not np.all(np.isfinite(sensitivities)):
        raise ValueError("a larger kick's shift is missing")
    return math.sqrt(float(np.mean((sensitivities - isf(phases)) ** 2))) / isf.rms()


# Cyclostationary noise to phase noise

def thermal_phase_noise(isf_values, white_psd, offsets):
    """One-sided S_phi (rad^2/Hz) from white current noise at points spread evenly over the cycle.

    isf_values and white_psd hold one row a node and one column a point
    (rad/C and A^2/Hz). The phase walks with a diffusion of the cycle mean
    of ISF squared times the PSD, so S_phi falls as 1/f^2.
    """
    isf_values, white_psd = _node_table(isf_values, white_psd)
    offsets = _offsets(offsets)
    level = float(np.sum(np.mean(isf_values ** 2 * white_psd, axis=1)))
    return level / (2 * math.pi * offsets) ** 2


def flicker_phase_noise(isf_values, flicker_psd, offsets):
    """One-sided S_phi (rad^2/Hz) from flicker noise of uncorrelated devices.

    flicker_psd[device][node][point] holds each device's flicker PSD at the
    offset in hand for every offset, shape (offsets, devices, nodes, points).
    A device's slow noise reaches the phase through the cycle mean of the
    ISF times its noise-modulating function, sqrt of its PSD at each point.
    """
    offsets = _offsets(offsets)
    flicker_psd = np.asarray(flicker_psd, dtype=float)
    isf_values = np.asarray(isf_values, dtype=float)
    if flicker_psd.ndim != 4 or flicker_psd.shape[0] != offsets.size \
            or flicker_psd.shape[2:] != isf_values.shape:
        raise ValueError("flicker PSD must be offsets x devices x nodes x points")
    if not np.all(np.isfinite(flicker_psd)) or np.any(flicker_psd < 0):
        raise ValueError("flicker PSD holds a missing or negative value")
    gain = np.sum(np.mean(isf_values * np.sqrt(flicker_psd), axis=3), axis=2)
    return np.sum(gain ** 2, axis=1) / (2 * math.pi * offsets) ** 2


def folded_level(isf_values, white_low, white_harmonics):
    """Diffusion level (rad^2/s, one-sided) of white noise folded from every harmonic.

    isf_values holds one row a node and one column a point spread evenly over
    the cycle (rad/C). white_low holds the PSD near the offsets (A^2/Hz), and
    white_harmonics[n - 1] the PSD at n times the ring frequency, for n = 1 to
    half the points. Each point's noise is read where it folds: harmonic n of
    the effective ISF, ISF times the root of the PSD at n f0, carries that
    PSD to the offsets. With a flat PSD the sum is the cycle mean of ISF
    squared times the PSD.
    """
    isf_values, white_low = _node_table(isf_values, white_low)
    white_harmonics = np.asarray(white_harmonics, dtype=float)
    points = isf_values.shape[1]
    if white_harmonics.shape != (points // 2,) + isf_values.shape:
        raise ValueError(f"need the PSD at {points // 2} harmonics for each node and point, "
                         f"got shape {white_harmonics.shape}")
    if not np.all(np.isfinite(white_harmonics)) or np.any(white_harmonics < 0):
        raise ValueError("harmonic PSD holds a missing or negative value")

    # Take each harmonic's DFT bin, counting the conjugate bin above it as well
    phases = np.exp(-2j * math.pi * np.arange(points) / points)
    level = 0.0
    for harmonic in range(points // 2 + 1):
        psd = white_low if harmonic == 0 else white_harmonics[harmonic - 1]
        coefficient = np.mean(isf_values * np.sqrt(psd) * phases ** harmonic, axis=1)
        weight = 1 if harmonic in (0, points / 2) else 2
        level += weight * float(np.sum(np.abs(coefficient) ** 2))
    return level


def _node_table(isf_values, psd):
    isf_values = np.atleast_2d(np.asarray(isf_values, dtype=float))
    psd = np.atleast_2d(np.asarray(psd, dtype=float))
    if isf_values.shape != psd.shape:
        raise ValueError(f"ISF is {isf_values.shape} and PSD {psd.shape}")
    if not (np.all(np.isfinite(isf_values)) and np.all(np.isfinite(psd))) or np.any(psd < 0):
        raise ValueError("ISF or PSD holds a missing or negative value")
    return isf_values, psd


def _offsets(offsets):
    offsets = np.asarray(offsets, dtype=float)
    if offsets.ndim != 1 or offsets.size == 0 or not np.all(offsets > 0):
        raise ValueError("offsets must be positive frequencies")
    return offsets


def power_law(frequencies, psd, lower, upper, offsets):
    """PSD on offsets from a power law fitted between lower and upper."""
    frequencies = np.asarray(frequencies, dtype=float)
    psd = np.asarray(psd, dtype=float)
    span = (frequencies >= lower * 0.999) & (frequencies <= upper * 1.001)
    use = span & (psd > 0)
    if not np.any(use):
        return np.zeros_like(np.asarray(offsets, dtype=float))
    if np.count_nonzero(use) < 2:
        raise ValueError(f"one non-zero point from {lower:g} to {upper:g} Hz, no power law")
    slope, intercept = np.polyfit(np.log(frequencies[use]), np.log(psd[use]), 1)
    return np.exp(intercept + slope * np.log(offsets))


# Sensitivity of frequency to the bias nets

def gate_sensitivity(shifts, frequency_shifts):
    """df/dv of each bias net (Hz/V) from runs that nudge the nets, by least squares.

    shifts holds one row a run and one column a net, in volts from nominal.
    """
    shifts = np.asarray(shifts, dtype=float)
    frequency_shifts = np.asarray(frequency_shifts, dtype=float)
    if shifts.ndim != 2 or frequency_shifts.shape != (shifts.shape[0],):
        raise ValueError("need one frequency shift for each row of voltage shifts")
    if not (np.all(np.isfinite(shifts)) and np.all(np.isfinite(frequency_shifts))):
        raise ValueError("a shift is missing")
    if np.linalg.matrix_rank(shifts) < shifts.shape[1]:
        raise ValueError("the nudges do not separate the bias nets")
    solution, *_ = np.linalg.lstsq(shifts, frequency_shifts, rcond=None)
    return solution


def loudest_point(records):
    """Record (point, flicker PSD, white PSD) whose flicker is largest at the lowest offset."""
    if not records:
        raise ValueError("no frozen points for a starving device")
    return max(records, key=lambda record: record[1][0])


def pump_average(on_psd, off_psd, duty):
    """Pump current noise averaged over the reference cycle."""
    if not 0 < duty < 1:
        raise ValueError(f"pump duty must lie between 0 and 1, got {duty!r}")
    on_psd = np.asarray(on_psd, dtype=float)
    off_psd = np.asarray(off_psd, dtype=float)
    if on_psd.shape != off_psd.shape or not (np.all(on_psd >= 0) and np.all(off_psd >= 0)):
        raise ValueError("pump PSDs must be equal-length and non-negative")
    return duty * on_psd + (1 - duty) * off_psd


def dbc(s_phi):
    """L(f) in dBc/Hz from one-sided S_phi."""
    return 10 * np.log10(np.asarray(s_phi) / 2)


# ngspice

class Simulator:
    """Runs decks in one folder, one ngspice process at a time, and keeps their CPU time."""

    def __init__(self, folder, log):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.log = log
        self.cpu_seconds = 0.0

    def run(self, name, text):
        path = self.folder / f"{name}.spice"
        path.write_text(text)
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        result = subprocess.run(["ngspice", "-b", path.name], cwd=self.folder,
                                capture_output=True, text=True)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        seconds = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
        self.cpu_seconds += seconds
        self.log(f"noise: {path.name} took {seconds:.0f} s of CPU")
        log = result.stdout + result.stderr
        (self.folder / f"{name}.log").write_text(log)
        problems = waveforms.run_failures(log) + [
            line for line in log.splitlines()
            if re.match(r"\s*(error:|.*aborted)", line) or "doAnalyses" in line]
        if result.returncode != 0 or problems:
            detail = problems[0].strip() if problems else f"exit {result.returncode}"
            raise RuntimeError(f"ngspice failed on {path.name}: {detail}, see {name}.log")
        return log


def read_run(path, stop, what):
    """Columns of a transient's wrdata file, which must reach the run's stop time."""
    data = waveforms.read_wrdata(path, single_scale=True)
    waveforms.check_run_end(data[:, 0], stop, what, tolerance=1e-6 * stop)
    return data


def read_raw(path):
    """Vectors of an ASCII rawfile, one plot, real or complex values (real part kept)."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"rawfile not found: {path}")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + index].split()[1] for index in range(count)]
        data_start = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise ValueError(f"{path}: not an ASCII rawfile") from None
    numbers = []
    for line in lines[data_start:]:
        words = line.split()
        if not words:
            continue
        value = words[-1].split(",")[0]
        try:
            numbers.append(float(value))
        except ValueError:
            raise ValueError(f"{path}: cannot parse {line!r}") from None
    if len(numbers) != count * points:
        raise ValueError(f"{path}: {len(numbers)} values, expected {count} x {points}")
    table = np.array(numbers).reshape(points, count)
    return {name: table[:, index] for index, name in enumerate(names)}


def split_noise_vector(name):
    """(instance path, flicker?) of a per-generator noise vector, or None for a device total."""
    body = re.sub(r"^onoise[._]", "", name)
    if body == name or body in ("spectrum", "total"):
        return None
    words = body.split(".")
    path = tuple(word for word in words[1:] if word.startswith("x"))
    last = words[-1]
    if words[0] == "m":
        model_at = next((index for index, word in enumerate(words[1:], 1)
                         if not word.startswith("x")), None)
        if model_at is None or model_at == len(words) - 1:
            return None
        return path, last == "1overf"
    if last.endswith("_1overf"):
        return path, True
    if last.endswith("_thermal"):
        return path, False
    return None


def device_noise(vectors):
    """Flicker and white PSD of every device, keyed by instance path."""
    flicker, white = {}, {}
    for name, values in vectors.items():
        split = split_noise_vector(name)
        if split is None:
            continue
        path, is_flicker = split
        table = flicker if is_flicker else white
        table[path] = table.get(path, 0.0) + values
    if not flicker and not white:
        raise ValueError("no per-device noise vectors")
    return flicker, white


# Decks

def _header(title, header, netlist, kit, solver=""):
    return [f"* {title}", f".include {header}", f".include {netlist}", kit,
            f".options method=trap {solver}".rstrip(), ""]


def _driven(name, level):
    return [f"v{name}_in {name}_in 0 {level}",
            f"xbuf_{name} {name}_in vss vss vbench vbench {name} sky130_fd_sc_hd__buf_2"]


def instance(name, cell, connections):
    """Instance line of cell, ports joined to nets of the same name unless mapped."""
    return f"{name} " + " ".join(connections.get(port, port) for port in cell.ports) + f" {cell.name}"


def ring_circuit(code, vctrl, cells):
    """bias, vco and the clock loads, controls through kit buffers."""
    lines = ["vvdd vdd 0 {vdd}", "vbench vbench 0 {vdd}", "vvss vss 0 0", ""]
    lines += _driven("enable", "{vdd}")
    lines += _driven("preset", "0")
    for bit in range(5):
        lines += _driven(f"band{bit}", "{vdd}" if (code >> bit) & 1 else "0")

    # Hold vctrl with a measurement fixture, the pump and filter are measured apart
    lines += [f"vvctrl vctrl 0 dc {vctrl:.6f} ac 1", ""]
    lines += [instance("xbias", cells["bias"], {}),
              "xpumpload ibias_pump ibias_pump vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 "
              "ad=0.58 as=0.58 pd=4.58 ps=4.58",
              instance("xvco", cells["vco"], {"ibias": "ibias_vco"}),
              instance("xsplit", cells["phase_splitter"],
                       {"in": "clk", "out_p": "split_p", "out_n": "split_n", "vdd": "vbench"}),
              instance("xmux", cells["clock_mux"],
                       {"clk_pll": "clk", "clk_ref": "vss", "select": "vss", "ref_lost": "vss",
                        "reset_b": "vbench", "out": "mux_out", "vdd": "vbench"}), ""]
    return lines


def _check_ring_ports(vco):
    needed = {"vctrl", "band0", "band1", "band2", "band3", "band4", "ibias", "enable", "clk",
              "vdd", "vss"}
    missing = needed - set(vco.ports)
    unknown = set(vco.ports) - needed - {"preset"}
    if missing or unknown:
        raise ValueError(f"vco ports differ: missing {sorted(missing)}, unknown {sorted(unknown)}")


def resistance_lines(nets, source):
    """Control lines that find each net's DC resistance with a small probe current.

    The current sources are named source0, source1, ... in the order of the
    nets. The rest voltages stay vectors of the first operating point's plot,
    because a shell variable keeps six digits, which is a microvolt, as much
    as 1 nA moves a kilohm net. Each resistance is kept in the shell variable
    resistanceN, because destroy all drops every vector, and echoed.
    """
    lines = ["op", "set restplot = $curplot"]
    for index, net in enumerate(nets):
        lines.append(f"let rest{index} = v({net})")
    for index, net in enumerate(nets):
        lines += [f"alter {source}{index} dc = {PROBE_CURRENT:g}", "op",
                  f"let resistance = (v({net}) - {{$restplot}}.rest{index}) / {PROBE_CURRENT:g}",
                  f"set resistance{index} = \"$&resistance\"",
                  f"echo resistance {index} $&resistance",
                  f"alter {source}{index} dc = 0"]
    return lines


def nudge_deck(context, period, runs):
    """Transients at 50 steps a cycle, one for each setting of the nudge fixtures and vctrl.

    A run's setting gives each bias net's nudge in volts. The deck turns it
    into a current from each net's own DC resistance, found by an operating
    point with a small probe current, because the filtered nets sit behind
    megohms and the plain mirror nets behind kilohms.
    """
    # Solve the transients with KLU, which .noise cannot use
    lines = _header("Noise bench, frequency nudges", *context.includes, solver="klu")
    lines += ring_circuit(context.code, context.vlock, context.cells)

    # Nudge the bias nets with current-source fixtures
    gates = context.paths.gates
    for index, net in enumerate(gates):
        lines.append(f"inudge{index} 0 xvco.{net} dc 0")
    lines += [f".ic v(xvco.{context.paths.nodes[0]})=0", ".control", "set num_threads=1",
              "set wr_singlescale"]

    lines += resistance_lines([f"xvco.{net}" for net in gates], "inudge")
    lines.append("destroy all")

    step = period / STEPS_FREQUENCY
    stop = (SETTLE_CYCLES + MEASURE_CYCLES) * period
    saves = " ".join(["v(clk)"] + [f"v(xvco.{net})" for net in gates])
    for run, (nudges, vctrl) in enumerate(runs):
        for index, volts in enumerate(nudges):
            lines += [f"let current = {volts:.6g} / $resistance{index}",
                      f"alter inudge{index} dc = $&current"]
        lines += [f"alter vvctrl dc = {vctrl:.6f}",
                  f"tran {step / 5:.4g} {stop:.4g} 0 {step:.4g}",
                  f"wrdata nudge{run}.txt {saves}",
                  "destroy all"]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def kick_deck(context, period, kick_times, charges):
    """One transient at 200 steps a cycle with charge kicks into the first ring node."""
    lines = _header("Noise bench, impulse sensitivity", *context.includes, solver="klu")
    lines += ring_circuit(context.code, context.vlock, context.cells)

    # Kick the node with a current-source fixture, triangles of equal width
    width = KICK_WIDTH * period
    points = ["0 0"]
    for time, charge in zip(kick_times, charges):
        peak = 2 * charge / width
        points += [f"{time:.6e} 0", f"{time + width / 2:.6e} {peak:.6e}", f"{time + width:.6e} 0"]
    node = context.paths.nodes[0]
    lines.append(f"ikick 0 xvco.{node} pwl({' '.join(points)})")
    stop = kick_times[-1] + (KICK_CYCLES + 1) * period
    step = period / STEPS_JITTER
    saves = " ".join(f"v(xvco.{net})" for net in context.paths.nodes)
    lines += [f".ic v(xvco.{node})=0", ".control", "set num_threads=1", "set wr_singlescale",
              f"tran {step / 5:.4g} {stop:.4g} 0 {step:.4g}",
              f"wrdata kicks.txt {saves}", "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def frozen_deck(context, points, sensitivity, f0):
    """The ring held at points of its cycle, with .noise of the current into each ring node.

    Each ring node is held by a voltage fixture at its value at that point,
    which opens the ring. The fixture's current, read through a unit CCVS,
    is the Norton noise current that the node's devices deliver, the same
    quantity that a charge kick measures the ISF against. A second sweep
    reads it at every harmonic of the ring up to half the points, where
    white noise folds to the offsets.
    """
    lines = _header("Noise bench, frozen cycle", *context.includes)
    lines += ring_circuit(context.code, context.vlock, context.cells)
    nodes = context.paths.nodes
    for index, node in enumerate(nodes):
        lines += [f"vhold{index} xvco.{node} 0 dc {points[0][index]:.6f}",
                  f"hsense{index} sense{index} 0 vhold{index} 1"]

    # Weight the bias nets by the ring's measured df/dv, so the output is in Hz
    terms = " + ".join(f"({value:.6e})*v(xvco.{net})"
                       for net, value in zip(context.paths.gates, sensitivity))
    lines += [f"bfrequency frequency 0 v = {terms}", "",
              ".control", "set num_threads=1", "set sqrnoise", "set filetype=ascii"]
    gm = [f"@m.xvco.{device.name}.m{device.model}[gm]" for device, _ in context.paths.starving]
    for point, values in enumerate(points):
        for index in range(len(nodes)):
            lines.append(f"alter vhold{index} dc = {values[index]:.6f}")
        lines += ["op", f"echo gm point {point}"] + [f"print {name}" for name in gm]
        lines.append("destroy all")
        for index in range(len(nodes)):
            lines += [f"noise v(sense{index}) vvctrl dec 1 {FLICKER_FIT[0]:g} {WHITE_AT:g} 1",
                      "setplot noise1", f"write frozen{point}_{index}.raw", "setplot const",
                      "destroy all",
                      f"noise v(sense{index}) vvctrl lin {HARMONICS} {f0:.6e} "
                      f"{HARMONICS * f0:.6e} 1",
                      "setplot noise1", f"write harmonics{point}_{index}.raw", "setplot const",
                      "destroy all"]
    lines += [f"alter vhold{index} dc = {points[0][index]:.6f}" for index in range(len(nodes))]
    lines += [f"noise v(frequency) vvctrl dec 10 {GRID[0]:g} {GRID[-1]:g} 1",
              "setplot noise1", "write bias.raw", "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def pump_deck(context, pump, pfd, end_net):
    """PFD reset pulse, pump noise in both switch states, and the filter resistor's noise."""
    lines = _header("Noise bench, pump and filter", *context.includes)
    vdd = context.vdd
    lines += ["vvdd vdd 0 {vdd}", "vbench vbench 0 {vdd}", "vvss vss 0 0", ""]
    lines += _driven("enable", "{vdd}")
    for name in ("hold", "preset", "trim0", "trim1", "up", "down", "fll_up", "fll_down"):
        lines += _driven(name, "0")
    for name in ("up_b", "down_b"):
        lines += _driven(name, "{vdd}")

    # Pump at lock, vctrl held by a measurement fixture whose current is read
    lines += [instance("xbias", context.cells["bias"], {}),
              "xvcoload ibias_vco ibias_vco vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 "
              "ad=0.58 as=0.58 pd=4.58 ps=4.58",
              instance("xcp", pump, {"ibias": "ibias_pump"}),
              f"vhold vctrl 0 dc {context.vlock:.6f} ac 1", "hsense sense 0 vhold 1", ""]

    # PFD on equal reference and feedback edges, loaded by a pump of its own
    period = 1 / F_REF
    for name in ("ref", "fb"):
        lines += [f"v{name}_in {name}_in 0 pulse(0 {vdd} {period / 4:.4e} {EDGE:.3e} "
                  f"{EDGE:.3e} {period / 2 - EDGE:.4e} {period:.4e})",
                  f"xbuf_{name} {name}_in vss vss vbench vbench {name} sky130_fd_sc_hd__buf_2"]
    requests = {"up": "pup", "up_b": "pup_b", "down": "pdown", "down_b": "pdown_b"}
    lines += [instance("xpfd", pfd, requests),
              instance("xbias2", context.cells["bias"],
                       {"ibias_pump": "ibias_pump2", "ibias_vco": "ibias_vco2", "vmid": "vmid2"}),
              "xvcoload2 ibias_vco2 ibias_vco2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 "
              "ad=0.58 as=0.58 pd=4.58 ps=4.58",
              instance("xcp2", pump, {**requests, "ibias": "ibias_pump2", "vmid": "vmid2",
                                      "vctrl": "vctrl2"}),
              f"vhold2 vctrl2 0 dc {context.vlock:.6f}", ""]

    # Filter with both ends of its series resistor held by fixtures
    lines += [f"vfilter fport 0 dc {context.vlock:.6f} ac 1",
              "hfilter fsense 0 vfilter 1",
              f"vfilterend xlf.{end_net} 0 dc {context.vlock + 0.01:.6f}",
              "xlf fport vss loop_filter", ""]

    lines += [".control", "set num_threads=1", "set sqrnoise", "set filetype=ascii",
              "set wr_singlescale",
              f"tran {period / 5000:.4g} {PUMP_CYCLES * period:.4g} 0 {period / 1000:.4g}",
              "wrdata pfd.txt v(pup) v(pdown)",
              "destroy all"]
    for state, level in (("on", vdd), ("off", 0)):
        lines += [f"alter vup_in dc = {level}", f"alter vdown_in dc = {level}",
                  f"alter vup_b_in dc = {vdd - level}", f"alter vdown_b_in dc = {vdd - level}",
                  f"noise v(sense) vhold dec 10 {GRID[0]:g} {GRID[-1]:g}",
                  "setplot noise1", f"write pump_{state}.raw", "setplot const", "destroy all"]
    lines += ["op", "print i(vfilterend)", "destroy all",
              f"noise v(fsense) vfilter dec 10 {GRID[0]:g} {GRID[-1]:g}",
              "setplot noise1", "write filter.raw", "quit", ".endc", ".end", ""]
    return "\n".join(lines)


# Measurement

@dataclass
class Context:
    includes: tuple
    vdd: float
    temp: float
    code: int
    vlock: float
    cells: dict
    paths: RingPaths


def _clock_period(t, v, vdd, skip):
    edges = waveforms.rising_edges(t, v, vdd / 2)
    edges = edges[edges > t[-1] * skip]
    if edges.size < 10:
        raise RuntimeError(f"ring gave {edges.size} edges, it does not run")
    return float((edges[-1] - edges[0]) / (edges.size - 1))


def header_temperature(header):
    match = re.search(r"(?im)^\.temp\s+(\S+)", Path(header).read_text())
    if not match:
        raise ValueError(f"no .temp in {header}")
    return float(match.group(1))


def measure_ring(context, simulator, log):
    """Frequency sensitivity, ISF and frozen-cycle noise of the ring."""
    vdd, paths = context.vdd, context.paths

    # Nudge each bias net both ways and vctrl both ways, then solve for df/dv of the nets
    count = len(paths.gates)
    runs = [([0.0] * count, context.vlock)]
    for index in range(count):
        for sign in (1, -1):
            nudges = [0.0] * count
            nudges[index] = sign * NUDGE_VOLTAGE
            runs.append((nudges, context.vlock))
    for sign in (1, -1):
        runs.append(([0.0] * count, context.vlock + sign * NUDGE_VCTRL))
    text = simulator.run("nudges", nudge_deck(context, PERIOD_GUESS, runs))
    resistances = [float(line.split()[2]) for line in text.splitlines()
                   if line.startswith("resistance ")]
    if len(resistances) != count or not all(value > 0 for value in resistances):
        raise RuntimeError(f"bias nets' DC resistances not found or not positive: {resistances}")
    settle = SETTLE_CYCLES / (SETTLE_CYCLES + MEASURE_CYCLES)
    results = []
    for run in range(len(runs)):
        data = read_run(simulator.folder / f"nudge{run}.txt",
                        (SETTLE_CYCLES + MEASURE_CYCLES) * PERIOD_GUESS, f"nudge run {run}")
        t = data[:, 0]
        period = _clock_period(t, data[:, 1], vdd, settle)
        results.append((1 / period, data[t > t[-1] * settle, 2:].mean(axis=0)))
    frequency, nominal = results[0]
    if frequency * PERIOD_GUESS > 1:
        raise RuntimeError(f"ring runs at {frequency / 1e9:.3f} GHz, so the nudge runs took "
                           f"fewer than {STEPS_FREQUENCY} steps a cycle")
    nudged = results[1:1 + 2 * count]
    shifts = np.array([voltages - nominal for _, voltages in nudged])
    frequency_shifts = np.array([f - frequency for f, _ in nudged])
    sensitivity = gate_sensitivity(shifts, frequency_shifts)
    (f_up, v_up), (f_down, v_down) = results[-2], results[-1]
    kvco = (f_up - f_down) / (2 * NUDGE_VCTRL)
    predicted = float(sensitivity @ (v_up - v_down)) / (2 * NUDGE_VCTRL)
    log(f"noise: ring at {frequency / 1e9:.4f} GHz, df/dv of "
        + ", ".join(f"{net} {value / 1e9:.3f} GHz/V" for net, value in zip(paths.gates, sensitivity))
        + f", Kvco {kvco / 1e6:.1f} MHz/V direct and {predicted / 1e6:.1f} MHz/V through the nets")
    if abs(predicted / kvco - 1) > KVCO_AGREEMENT:
        raise RuntimeError(f"bias-net sensitivities predict Kvco {predicted / 1e6:.1f} MHz/V "
                           f"against {kvco / 1e6:.1f} MHz/V measured")

    # Kick the first ring node at spread phases, and at some of them again with a larger charge
    period = 1 / frequency
    start = (SETTLE_CYCLES + KICK_SETTLE) * period
    offsets, charges, twins = [], [], []
    for index in range(KICKS):
        offsets.append(index / KICKS)
        charges.append(KICK_SMALL)
        if index % (KICKS // LINEARITY_KICKS) == 0 and len(twins) < LINEARITY_KICKS:
            twins.append((len(offsets) - 1, len(offsets)))
            offsets.append(index / KICKS)
            charges.append(KICK_LARGE)
    kick_times = [start + (index + 1) * KICK_CYCLES * period + offset * period
                  for index, offset in enumerate(offsets)]
    simulator.run("kicks", kick_deck(context, period, kick_times, charges))
    stop = float(f"{kick_times[-1] + (KICK_CYCLES + 1) * period:.4g}")
    data = read_run(simulator.folder / "kicks.txt", stop, "kick run")
    t, waves = data[:, 0], data[:, 1:]
    edges = waveforms.rising_edges(t, waves[:, 0], vdd / 2)
    clean = edges[(edges > SETTLE_CYCLES * period) & (edges < kick_times[0])]
    period = float((clean[-1] - clean[0]) / (clean.size - 1))
    edges = edges[edges > clean[0] - period / 2]
    shifts = kick_shifts(edges, kick_times, period)
    phases = kick_phases(edges, kick_times, period)
    per_charge = shifts / np.array(charges)
    small = [index for index, charge in enumerate(charges) if charge == KICK_SMALL]
    isf = isf_from_kicks(phases[small], per_charge[small])
    large = [index for _, index in twins]
    linearity = linearity_error(isf, phases[large], per_charge[large])
    rows = ["phase_rad,charge_c,shift_rad"] + [f"{x:.5f},{q:.3e},{y:.6e}"
                                              for x, q, y in zip(phases, charges, shifts)]
    (simulator.folder / "isf.csv").write_text("\n".join(rows) + "\n")
    log(f"noise: ISF from {len(small)} kicks of {KICK_SMALL * 1e15:g} fC, peak "
        f"{np.max(np.abs(isf.values)) * 1e-15:.4f} rad/fC, rms {isf.rms() * 1e-15:.4f} rad/fC, "
        f"{len(twins)} of {KICK_LARGE * 1e15:g} fC depart {100 * linearity:.2f} %")
    if linearity > LINEARITY_LIMIT:
        raise RuntimeError(f"phase shift is not linear in charge: {100 * linearity:.1f} %")

    # Sample one clean cycle for the frozen points, and the lag of every node
    first = clean[-3]
    samples = first + period * np.arange(FROZEN_POINTS) / FROZEN_POINTS
    points = np.column_stack([np.interp(samples, t, waves[:, index])
                              for index in range(len(paths.nodes))])
    lags = []
    for index in range(len(paths.nodes)):
        node_edges = waveforms.rising_edges(t, waves[:, index], vdd / 2)
        after = node_edges[node_edges >= first][0]
        lags.append(2 * math.pi * ((after - first) / period % 1.0))
    x = 2 * math.pi * np.arange(FROZEN_POINTS) / FROZEN_POINTS
    isf_values = np.array([isf(x - lag) for lag in lags])
    return sensitivity, points, isf_values, 1 / period


def harmonic_reading(vectors, f0):
    """Frequencies of a harmonic sweep, checked against n f0 for n = 1 to HARMONICS."""
    frequencies = vectors["frequency"]
    expected = f0 * np.arange(1, HARMONICS + 1)
    if frequencies.shape != expected.shape or not np.allclose(frequencies, expected, rtol=1e-4):
        raise RuntimeError(f"harmonic sweep is not at n f0 for n = 1 to {HARMONICS}")
    return frequencies


def source_group(path, starving, current_path):
    """Group of a device by the instance path of its noise vector (xvco, xring, xphf1).

    A device below xvco is named as in the flattened vco, its path below xvco
    joined by dots. Only the bench's own buffers and fixtures fall in bench.
    """
    name = ".".join(path[1:])
    if len(path) >= 2 and path[0] == "xvco" and name in starving:
        return "starving"
    if len(path) >= 2 and path[0] == "xvco" and name in current_path:
        return "current_path"
    if path and path[0] == "xbias":
        return "bias_generator"
    if path and path[0] in ("xvco", "xsplit", "xmux"):
        return "ring"
    return "bench"


def frozen_noise(context, simulator, points, sensitivity, isf_values, f0, log=print):
    """Ring noise from the frozen cycle, and the bias path through the nets' df/dv."""
    paths, nodes = context.paths, context.paths.nodes
    log_text = simulator.run("frozen", frozen_deck(context, points, sensitivity, f0))

    # Leave out the bench's own buffers and fixtures
    starving = {device.name for device, _ in paths.starving}

    def group(path):
        return source_group(path, starving, paths.current_path)

    # Read the starving devices' gm at every point from the log
    gm_table = _gm_table(log_text, len(paths.starving))

    # Collect flicker and white PSD of the ring's own devices at every point
    white = np.zeros((len(nodes), FROZEN_POINTS))
    harmonics = np.zeros((HARMONICS, len(nodes), FROZEN_POINTS))
    flicker_tables = {}
    starving_psd = {device.name: [] for device, _ in paths.starving}
    frequencies = None
    for point in range(FROZEN_POINTS):
        for index, node in enumerate(nodes):
            vectors = read_raw(simulator.folder / f"frozen{point}_{index}.raw")
            frequencies = vectors["frequency"]
            flicker, other = device_noise(vectors)
            at = int(np.argmin(np.abs(frequencies - WHITE_AT)))
            for path, values in other.items():
                if group(path) == "ring":
                    white[index, point] += values[at]
            folded = read_raw(simulator.folder / f"harmonics{point}_{index}.raw")
            harmonic_reading(folded, f0)
            for path, values in device_noise(folded)[1].items():
                if group(path) == "ring":
                    harmonics[:, index, point] += values
            for path, values in flicker.items():
                if group(path) == "ring":
                    table = flicker_tables.setdefault(
                        path, np.zeros((len(nodes), FROZEN_POINTS, frequencies.size)))
                    table[index, point] = values
            for device, stage_node in paths.starving:
                if stage_node == node:
                    path = ("xvco", *device.name.split("."))
                    zero = np.zeros(frequencies.size)
                    starving_psd[device.name].append(
                        (point, flicker.get(path, zero), other.get(path, zero)[at]))

    # Fold the white noise from every harmonic instead of reading it near the offsets
    level = folded_level(isf_values, white, harmonics)
    flat = float(np.sum(np.mean(isf_values ** 2 * white, axis=1)))
    log(f"noise: ring thermal folded from {HARMONICS} harmonics of {f0 / 1e9:.4f} GHz is "
        f"{level / flat:.3f} times its level read at {WHITE_AT / 1e6:g} MHz")
    thermal = level / (2 * math.pi * GRID) ** 2

    # Extend each device's flicker on the grid by its own power law
    stack = []
    for table in flicker_tables.values():
        extended = np.zeros((GRID.size, len(nodes), FROZEN_POINTS))
        for index in range(len(nodes)):
            for point in range(FROZEN_POINTS):
                extended[:, index, point] = power_law(frequencies, table[index, point],
                                                      *FLICKER_FIT, GRID)
        stack.append(extended)
    flicker_psd = np.stack(stack, axis=1)
    flicker = flicker_phase_noise(isf_values, flicker_psd, GRID)

    # Refer each header and footer to its gate at the point where it delivers most noise
    # A frozen point loses the charge that a header leaves on its stage's source node while
    # the stage is off, so slow noise of the starving devices goes through df/dv instead.
    frequency_psd = np.zeros(GRID.size)
    for column, (device, _) in enumerate(paths.starving):
        point, flick, floor = loudest_point(starving_psd[device.name])
        gate_psd = (power_law(frequencies, flick, *FLICKER_FIT, GRID) + floor) \
            / gm_table[point, column] ** 2
        sharing = sum(1 for other, _ in paths.starving if other.gate == device.gate)
        weight = sensitivity[paths.gates.index(device.gate)] / sharing
        frequency_psd += weight ** 2 * gate_psd
    headers = frequency_psd / GRID ** 2

    # Bias generator and the ring's mirrors through df/dv of the bias nets
    vectors = read_raw(simulator.folder / "bias.raw")
    grid_check = vectors["frequency"]
    if grid_check.size != GRID.size or not np.allclose(grid_check, GRID, rtol=1e-6):
        raise RuntimeError("bias noise came out on another frequency grid")
    bias_flicker, bias_other = device_noise(vectors)
    groups = {"bias_generator": np.zeros(GRID.size), "current_path": np.zeros(GRID.size)}
    for table in (bias_flicker, bias_other):
        for path, values in table.items():
            name = group(path)
            if name in groups:
                groups[name] += values
    return {
        "ring_thermal": thermal,
        "ring_flicker": flicker,
        "bias_generator": groups["bias_generator"] / GRID ** 2,
        "ring_mirrors": groups["current_path"] / GRID ** 2,
        "ring_headers_footers": headers,
    }


def _gm_table(text, count):
    """gm of the starving devices at each frozen point, as the deck prints them."""
    table, row = [], None
    for line in text.splitlines():
        if line.startswith("gm point"):
            row = []
            table.append(row)
        elif row is not None and "[gm]" in line and "=" in line:
            row.append(abs(float(line.split("=")[1])))
    if len(table) != FROZEN_POINTS or any(len(row) != count for row in table):
        raise RuntimeError("frozen.log does not hold every gm of the starving devices")
    table = np.array(table)
    if np.any(table <= 0):
        raise RuntimeError("a starving device has no gm at a frozen point")
    return table


def measure_pump(context, simulator, pump, pfd, filter_cell, log):
    """Pump noise into vctrl at lock and the filter resistor's voltage noise."""
    end_net, resistors = series_resistor(filter_cell, filter_cell.ports[0])
    log_text = simulator.run("pump", pump_deck(context, pump, pfd, end_net))

    # Time both pump requests over the last reference cycles
    data = read_run(simulator.folder / "pfd.txt", PUMP_CYCLES / F_REF, "pump noise's pfd run")
    t = data[:, 0]
    period = 1 / F_REF
    widths = []
    for column in (1, 2):
        rising = waveforms.rising_edges(t, data[:, column], context.vdd / 2)
        falling = waveforms.falling_edges(t, data[:, column], context.vdd / 2)
        rising = rising[rising > 2 * period]
        pulses = [falling[falling > edge][0] - edge for edge in rising if np.any(falling > edge)]
        if len(pulses) < PUMP_CYCLES - 3:
            raise RuntimeError(f"PFD gave {len(pulses)} reset pulses in {PUMP_CYCLES} cycles")
        widths.append(float(np.mean(pulses)))
    duty = float(np.mean(widths)) / period

    # Average the pump's noise over both switch states
    # In lock the PFD raises both requests for its reset pulse once a reference cycle, and
    # only then do the source and sink currents, with their noise, reach vctrl. For the
    # rest of the cycle both are steered to the dump node and vctrl sees only the off
    # switches. The pump's noise is cyclostationary, so its mean over the cycle stands
    # for it at offsets well below the reference.
    psd = {}
    for state in ("on", "off"):
        vectors = read_raw(simulator.folder / f"pump_{state}.raw")
        psd[state] = _on_grid(vectors, "onoise_spectrum")
    pump = pump_average(psd["on"], psd["off"], duty)
    log(f"noise: PFD reset pulse {widths[0] * 1e12:.0f} ps up and {widths[1] * 1e12:.0f} ps down, "
        f"pump duty {100 * duty:.2f} %")

    # Check the filter resistor's noise against 4kTR at its measured resistance
    match = re.search(r"i\(vfilterend\)\s*=\s*(\S+)", log_text)
    if not match:
        raise RuntimeError("no filter current in pump.log")
    resistance = 0.01 / abs(float(match.group(1)))
    filter_psd = _on_grid(read_raw(simulator.folder / "filter.raw"), "inoise_spectrum")
    thermal = 4 * BOLTZMANN * (context.temp + 273.15) * resistance
    white = float(np.median(filter_psd[(GRID >= 1e4) & (GRID <= 1e6)]))
    log(f"noise: filter resistor {resistance / 1e3:.2f} kohm ({', '.join(resistors)}), "
        f".noise {white:.3e} V^2/Hz against 4kTR {thermal:.3e} V^2/Hz")
    if abs(white / thermal - 1) > 0.1:
        raise RuntimeError(f"filter resistor noise {white:.3e} V^2/Hz departs from 4kTR {thermal:.3e}")
    return pump, filter_psd


def _on_grid(vectors, name):
    if name not in vectors:
        raise RuntimeError(f"no {name} in the noise output")
    frequencies = vectors["frequency"]
    if frequencies.size != GRID.size or not np.allclose(frequencies, GRID, rtol=1e-6):
        raise RuntimeError(f"{name} came out on another frequency grid")
    values = vectors[name]
    if not np.all(np.isfinite(values)) or np.any(values < 0):
        raise RuntimeError(f"{name} holds a missing or negative value")
    return values


ABOUT = {
    "ring_thermal": "thermal noise of the ring's own devices, ISF and frozen-cycle .noise",
    "ring_flicker": "flicker noise of the ring's own devices, ISF and frozen-cycle .noise",
    "bias_generator": "bias block devices through the ring's df/dv of its mirror gates",
    "ring_mirrors": "ibias termination, floor mirror and its filter, V-to-I and the pb and nb "
                    "diodes and mirrors through df/dv of the mirror gates",
    "ring_headers_footers": "headers and footers, referred to their gates, through df/dv of "
                            "the mirror gates",
    "pump": "charge_pump and replica amplifier current into vctrl, switches on for the PFD's "
            "reset pulse",
    "filter_resistor": "loop_filter series resistor, .noise with both ends held",
}


def measure(header, netlist, folder, corner, vdd, lock_band, vlock, log=None):
    """Noise sources at one corner as the model reads them, estimates from device noise."""
    if log is None:
        def log(text):
            print(text, file=sys.stderr, flush=True)
    header, netlist, folder = Path(header).resolve(), Path(netlist).resolve(), Path(folder).resolve()
    for path in (header, netlist):
        if not path.is_file():
            raise ValueError(f"file not found: {path}")
    if not (isinstance(lock_band, numbers.Integral) and 0 <= lock_band < 32):
        raise ValueError(f"lock band must be 0 to 31, got {lock_band!r}")
    if not (0 < vlock < vdd):
        raise ValueError(f"lock voltage {vlock!r} lies outside 0 to {vdd} V")
    cells = read_cells(environment.netlist_text(netlist))
    missing = sorted(set(RING_CELLS + PUMP_CELLS + ("loop_filter",)) - set(cells))
    if missing:
        raise ValueError(f"netlist lacks {', '.join(missing)}")

    # Trace the ring's current through ring and ring_bias opened into one cell
    ring = flatten(cells, "vco")
    _check_ring_ports(ring)
    paths = ring_paths(ring)
    folder.mkdir(parents=True, exist_ok=True)
    kit = environment.kit_cells(KIT_CELLS, header, netlist, folder)
    context = Context((header, netlist, kit), vdd, header_temperature(header), int(lock_band), vlock,
                      cells, paths)
    log(f"noise {corner}: ring of {len(paths.nodes)} stages ({', '.join(paths.nodes)}), "
        f"{len(paths.starving)} headers and footers on {', '.join(paths.gates)}, "
        f"{len(paths.current_path)} devices set its current")
    simulator = Simulator(folder, log)

    sensitivity, points, isf_values, f0 = measure_ring(context, simulator, log)
    psd = frozen_noise(context, simulator, points, sensitivity, isf_values, f0, log)
    pump, filter_psd = measure_pump(context, simulator, cells["charge_pump"], cells["pfd"],
                                    cells["loop_filter"], log)
    at = int(np.argmin(np.abs(GRID - 1e6)))
    for name, values in psd.items():
        log(f"noise {corner}: {name} L(1 MHz) {dbc(values[at]):.1f} dBc/Hz free running")
    log(f"noise {corner}: {simulator.cpu_seconds:.0f} s of ngspice CPU")

    sources = {name: {"kind": "vco", "psd": values.tolist(), "about": ABOUT[name]}
               for name, values in psd.items()}
    sources["pump"] = {"kind": "pump", "psd": pump.tolist(), "about": ABOUT["pump"]}
    sources["filter_resistor"] = {"kind": "filter_resistor", "psd": filter_psd.tolist(),
                                  "about": ABOUT["filter_resistor"]}
    for name, source in sources.items():
        if not all(math.isfinite(value) and value >= 0 for value in source["psd"]):
            raise RuntimeError(f"{name} PSD holds a missing or negative value")
    return {"frequency_hz": GRID.tolist(), "sources": sources}
