"""Ring frequency over the bands that the loop can use."""
import sys
from pathlib import Path

import numpy as np

BENCHES = str(Path(__file__).resolve().parents[1])
if BENCHES not in sys.path:
    sys.path.append(BENCHES)
import vco  # noqa: E402
from measure import check_run_end, check_run_log  # noqa: E402

CODES = 32
BITS = 5
MID_CODES = (0, 1, 2, 4, 8, 16, 31)
END_CODES = (0, 31)
CANDIDATE_MARGIN = 0.01
SEARCH_ROUNDS = 6
# A band whose gain flattens near the window top moves its lock voltage by tens of mV
# with each new pair, so its pairs need more rounds to close
CLOSING_ROUNDS = 8
CODE_GAP = 3
NUDGE_V = 1e-6
LOCK_SPAN = 0.05
ROUNDING = 0.001
# Each point near a lock voltage starts from a period a little under the one that its
# band's measured curve predicts, so that its step stays under a fiftieth of a cycle
PREDICTED_SHARE = 0.97


class Unmeasured(Exception):
    """The search needs a code that has not been measured."""


# Bank fit

def code_bits(codes):
    codes = np.asarray(codes)
    if codes.ndim != 1 or np.any(codes < 0) or np.any(codes >= CODES):
        raise ValueError(f"band codes must lie in 0 to {CODES - 1}")
    return (codes[:, None].astype(int) >> np.arange(BITS)) & 1


def fit_bank(codes, frequencies):
    """Fit 1/f = a + sum of weight[k] * bit k over the measured codes.

    Each bit adds its own capacitance, so the period grows linearly with
    every bit. The codes must set each bit on and off at least once.
    """
    codes = np.asarray(codes, dtype=int)
    frequencies = np.asarray(frequencies, dtype=float)
    if codes.shape != frequencies.shape or codes.ndim != 1:
        raise ValueError(f"{codes.size} codes and {frequencies.size} frequencies")
    if not np.all(np.isfinite(frequencies)) or np.any(frequencies <= 0):
        raise ValueError("frequencies hold a missing or non-positive value")
    design = np.column_stack([np.ones(codes.size), code_bits(codes)])
    if np.linalg.matrix_rank(design) < BITS + 1:
        raise ValueError(f"codes {sorted(set(codes.tolist()))} do not separate the {BITS} bits")
    solution, *_ = np.linalg.lstsq(design, 1 / frequencies, rcond=None)
    a, weights = float(solution[0]), solution[1:]
    if a <= 0 or np.any(weights <= 0):
        raise ValueError("a higher code must run slower: the fit gives a bit that speeds the ring up")
    return a, weights


def bank_frequency(a, weights, codes):
    return 1 / (a + code_bits(codes) @ np.asarray(weights, dtype=float))


def scale_bank(weights, f_zero, f_full):
    """Offset and weights at another voltage, from codes 0 and 31 there."""
    a = 1 / f_zero
    scale = (1 / f_full - a) / float(np.sum(weights))
    if scale <= 0:
        raise ValueError("code 31 does not run slower than code 0")
    return a, np.asarray(weights) * scale


# Band search

def search(frequency, target):
    """The logic's search: one bit at a time from band4, kept while the ring is too fast.

    It then keeps the nearer of the code and the next slower one. Returns
    the band and the codes in the order they were counted.
    """
    visited = []

    def count(code):
        value = frequency(code)
        if code not in visited:
            visited.append(code)
        return value

    code = 0
    for bit in reversed(range(BITS)):
        trial = code | (1 << bit)
        if count(trial) > target:
            code = trial
    neighbours = [c for c in (code, code + 1) if c < CODES]
    band = min(neighbours, key=lambda c: abs(count(c) - target))
    return band, visited


def lock_voltage(voltages, frequencies, target):
    """Control voltage where a band's curve meets target, or None outside the window."""
    voltages = np.asarray(voltages, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if voltages.size < 2 or voltages.shape != frequencies.shape:
        raise ValueError("a band needs two or more points of voltage and frequency")
    order = np.argsort(voltages)
    voltages, frequencies = voltages[order], frequencies[order]
    if np.any(np.diff(frequencies) <= 0):
        raise ValueError("frequency does not rise with vctrl")
    if not frequencies[0] <= target <= frequencies[-1]:
        return None
    return float(np.interp(target, frequencies, voltages))


# Measurement

def run_order(points):
    """The points as the deck runs them, with vctrl nudged by 1 uV where the code jumps.

    The nudge dates from a vco deck that probed the period only where vctrl
    changed. That deck now probes every point's own period, so the nudge no
    longer starts a probe; it is kept because dropping it would move those
    points, and the model's figures measured on them, by 1 uV of vctrl.
    """
    runs, previous = [], None
    for code, vctrl in points:
        run_vctrl = vctrl
        if previous is not None and previous[1] in (vctrl, vctrl + NUDGE_V):
            if abs(code - previous[0]) > CODE_GAP:
                run_vctrl = vctrl + NUDGE_V if previous[1] == vctrl else vctrl
            else:
                run_vctrl = previous[1]
        runs.append((code, run_vctrl))
        previous = (code, run_vctrl)
    return runs


def solver_header(header, folder):
    """A copy of the corner's header that also selects KLU.

    The ring's transients run about 1.4 times as fast with KLU as with
    Sparse, to the same waveforms, and the vco bench's deck has no solver
    option of its own.
    """
    path = Path(folder) / "header_klu.spice"
    path.write_text(Path(header).read_text().rstrip("\n") + "\n.options klu\n")
    return path


def known_period_deck(header, netlist, vdd, points, periods):
    """The vco bench's deck with each point started from a given period instead of a probe.

    The vco bench probes every point's period, which costs more than the
    point itself near a lock voltage, where the band's measured curve
    already predicts it.
    """
    if len(periods) != len(points):
        raise ValueError(f"{len(periods)} periods for {len(points)} points")
    text = vco.deck(header, netlist, vdd, points)
    lines, skipping, index = [], False, 0
    for line in text.splitlines():
        if line == "let period = period * 4":
            skipping = True
            continue
        if skipping:
            skipping = line != "let period = $period_kept"
            continue
        lines.append(line)
        if line.startswith("alter vvctrl dc ="):
            lines.append(f"let period = {periods[index]:.6e}")
            index += 1
    if index != len(points):
        raise ValueError(f"deck holds {index} points, expected {len(points)}")
    return "\n".join(lines) + "\n"


def with_stops(text):
    """The deck with each point's stop time echoed after its data are written."""
    lines = []
    for line in text.splitlines():
        lines.append(line)
        if line.startswith("wrdata point"):
            index = line.split()[1][len("point"):-len(".txt")]
            lines.append(f"echo stop {index} $&tstop")
    return "\n".join(lines) + "\n"


def check_points(log_text, ends, what):
    """Fail on an abort in the log, or on a point whose data end before its stop time."""
    check_run_log(log_text, what)
    stops = {}
    for line in log_text.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "stop":
            stops[int(words[1])] = float(words[2])
    for index, end in ends.items():
        if index not in stops:
            raise ValueError(f"{what}: the log gives no stop time for point {index}")
        check_run_end([end], stops[index], f"{what}, point {index}", tolerance=1e-5 * stops[index])


def run_deck(header, netlist, folder, vdd, points, name, on_point, periods=None):
    """Run the points through the vco bench's runner, then check its log and every data end.

    With periods, each point starts from its given period instead of a probe.
    """
    if periods is None:
        text = vco.deck(header, netlist, vdd, points)
    else:
        text = known_period_deck(header, netlist, vdd, points, periods)
    ends = {}

    def kept(index, data):
        ends[index] = float(data[-1, 0])
        return on_point(index, data)

    vco.run_points(header, netlist, folder, vdd, points, name, kept, text=with_stops(text))
    check_points((Path(folder) / f"{name}.log").read_text(), ends, f"ring run {name}")


def predicted_frequency(found, code, vctrl):
    """Frequency of a band at vctrl, straight through its nearest measured points."""
    rows = sorted((v, f) for (c, v), f in found.items() if c == code)
    if len(rows) < 2:
        raise ValueError(f"band {code} has fewer than two measured points")
    voltages = np.array([v for v, _ in rows])
    frequencies = np.array([f for _, f in rows])
    index = int(np.clip(np.searchsorted(voltages, vctrl) - 1, 0, voltages.size - 2))
    slope = (frequencies[index + 1] - frequencies[index]) / (voltages[index + 1] - voltages[index])
    return float(frequencies[index] + slope * (vctrl - voltages[index]))


class RingBench:
    """Measured points of the ring with its real loads, kept across runs."""

    def __init__(self, header, netlist, folder, vdd, log):
        self.netlist, self.vdd, self.log = netlist, vdd, log
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.header = solver_header(header, self.folder)
        self.found = {}
        self.runs = 0

    def measure(self, points, predicted=False):
        """Measure the points, each from its band's measured curve when predicted is set."""
        points = sorted({(int(c), float(v)) for c, v in points} - set(self.found),
                        key=lambda point: (point[1], point[0]))
        if not points:
            return
        name = f"ring{self.runs}"
        self.runs += 1

        runs = run_order(points)

        def on_point(index, data):
            frequency = vco.clock_frequency(data[:, 0], data[:, 1], self.vdd)
            code, vctrl = points[index]
            self.found[(code, vctrl)] = frequency
            self.log(f"ring: code {code:2d} at {vctrl:.3f} V runs at {frequency / 1e9:.4f} GHz")
            return frequency

        periods = None
        if predicted:
            periods = [PREDICTED_SHARE / predicted_frequency(self.found, code, vctrl)
                       for code, vctrl in points]
        run_deck(self.header, self.netlist, self.folder, self.vdd, runs, name, on_point, periods)

    def at(self, voltage):
        return {code: f for (code, v), f in self.found.items() if v == voltage}

    def complete(self, voltages):
        sets = [set(self.at(v)) for v in voltages]
        return sorted(set.intersection(*sets))


def lock_points(found, code, target, low, high):
    """Lock voltage of a band inside the window from every point measured on it, or None."""
    rows = sorted((v, f) for (c, v), f in found.items() if c == code)
    voltages = np.array([v for v, _ in rows])
    frequencies = np.array([f for _, f in rows])
    vlock = lock_voltage(voltages, frequencies, target)
    if vlock is None or not low <= vlock <= high:
        return None
    return vlock


def measure(header, netlist, folder, corner, vdd, ratios, f_ref, window, log=print,
            searched_only=False):
    """Measure the ring at the window's ends and middle for every band that can lock.

    Every lockable band gets two more points, LOCK_SPAN either side of its lock
    voltage, so that its gain there is measured. Returns the points as
    [code, vctrl_v, frequency_hz] rows of the codes measured at all three
    voltages, the window, the searched band and the codes visited for each
    ratio, and the lockable bands with their lock voltages.

    With searched_only, only the codes that the search visits are measured at
    the three voltages, and only the searched band gets its pair. The lockable
    bands are then unknown, so the result gives the searched band's lock
    voltage for each ratio under searched_lock instead.
    """
    low, high = (float(value) for value in window)
    mid = 0.5 * vdd
    if not low < mid < high:
        raise ValueError(f"vdd/2 = {mid:g} V lies outside the window {low:g} to {high:g} V")
    voltages = (low, mid, high)
    bench = RingBench(header, netlist, folder, vdd, log)

    # Measure a few codes and fit the bank
    bench.measure([(code, mid) for code in MID_CODES]
                  + [(code, v) for code in END_CODES for v in (low, high)])
    at_mid = bench.at(mid)
    a_mid, weights = fit_bank(list(at_mid), list(at_mid.values()))
    banks = {mid: (a_mid, weights)}
    for v in (low, high):
        ends = bench.at(v)
        banks[v] = scale_bank(weights, ends[0], ends[CODES - 1])
    codes = np.arange(CODES)
    predicted = {v: dict(zip(codes.tolist(), bank_frequency(*banks[v], codes))) for v in voltages}
    fit_error = max(abs(predicted[mid][code] / f - 1) for code, f in at_mid.items())
    log(f"ring: bank fit within {100 * fit_error:.2f} % of the measured codes at {mid:.3f} V")

    # Follow the logic's search on measured codes
    targets = {ratio: ratio * f_ref for ratio in ratios}
    searched, visited = {}, {}
    for ratio, target in targets.items():
        for _ in range(SEARCH_ROUNDS):
            measured = bench.at(mid)
            _, path = search(lambda code: measured.get(code, predicted[mid][code]), target)
            missing = [code for code in path if code not in measured]
            if not missing:
                break
            bench.measure([(code, mid) for code in missing])
        else:
            raise RuntimeError(f"band search for N = {ratio} did not settle in {SEARCH_ROUNDS} rounds")
        searched[ratio], visited[ratio] = search(lambda code: bench.at(mid)[code], target)
        log(f"ring: N = {ratio} search visits {visited[ratio]} and keeps band {searched[ratio]}")

    # Measure every band predicted to reach a target, and the visited ones
    margin = max(CANDIDATE_MARGIN, 5 * fit_error)

    def reaches(code):
        return any(predicted[low][code] * (1 - margin) <= target
                   <= predicted[high][code] * (1 + margin) for target in targets.values())

    wanted = set(END_CODES) | {code for path in visited.values() for code in path}
    if not searched_only:
        wanted |= {code for code in range(CODES) if reaches(code)}
    bench.measure([(code, v) for code in wanted for v in voltages])
    miss = max(abs(predicted[v][code] / f - 1) for (code, v), f in bench.found.items())
    log(f"ring: bank fit within {100 * miss:.2f} % of every measured point")

    def reaching(codes, target):
        bands = []
        for code in codes:
            curve = [bench.found[(code, v)] for v in voltages]
            vlock = lock_voltage(voltages, curve, target)
            if vlock is not None:
                bands.append((code, vlock))
        return bands

    # Take the searched band alone, or close the lockable set on neighbours that the fit
    # cannot rule out
    if searched_only:
        lockable = {ratio: reaching([searched[ratio]], target) for ratio, target in targets.items()}
    else:
        for _ in range(CLOSING_ROUNDS):
            complete = bench.complete(voltages)
            lockable = {ratio: reaching(complete, target) for ratio, target in targets.items()}
            edges = {code + step for bands in lockable.values() for code, _ in bands
                     for step in (-1, 1)}
            missing = [code for code in edges if 0 <= code < CODES and code not in complete
                       and (reaches(code) or miss > margin / 2)]
            if not missing:
                break
            bench.measure([(code, v) for code in missing for v in voltages])
        else:
            raise RuntimeError(f"lockable bands still growing after {CLOSING_ROUNDS} rounds")
    for ratio in ratios:
        if searched_only and not lockable[ratio]:
            raise RuntimeError(f"N = {ratio} searched band {searched[ratio]} cannot reach "
                               f"{targets[ratio] / 1e9:g} GHz inside the window")
        if not lockable[ratio]:
            raise RuntimeError(f"no band reaches {targets[ratio] / 1e9:g} GHz inside the window")
        if searched[ratio] not in [code for code, _ in lockable[ratio]]:
            log(f"ring: N = {ratio} searched band {searched[ratio]} cannot reach the target")

    # Measure either side of every lockable band's lock point, because the curve bends
    # and a secant across half the window misses the gain there. A lock voltage that
    # the new points move out of its pair gets a pair of its own.
    for _ in range(CLOSING_ROUNDS):
        sides = set()
        for ratio, target in targets.items():
            for code, _ in lockable[ratio]:
                vlock = lock_points(bench.found, code, target, low, high)
                if vlock is None:
                    continue
                measured = [v for (c, v) in bench.found if c == code]
                below = [v for v in measured if vlock - LOCK_SPAN - ROUNDING <= v < vlock]
                above = [v for v in measured if vlock < v <= vlock + LOCK_SPAN + ROUNDING]
                if not below:
                    sides.add((code, round(vlock - LOCK_SPAN, 3)))
                if not above:
                    sides.add((code, round(vlock + LOCK_SPAN, 3)))
        if not sides:
            break
        bench.measure(sorted(sides), predicted=True)
    else:
        raise RuntimeError(f"lock points still moving after {CLOSING_ROUNDS} rounds")
    for ratio, target in targets.items():
        lockable[ratio] = [(code, lock_points(bench.found, code, target, low, high))
                           for code, _ in lockable[ratio]]
        lockable[ratio] = [(code, vlock) for code, vlock in lockable[ratio] if vlock is not None]

    complete = bench.complete(voltages)
    points = [[code, v, f] for (code, v), f in sorted(bench.found.items()) if code in complete]
    result = {
        "points": points,
        "window_v": (low, high),
        "searched": searched,
        "visited": visited,
        "fit_error": fit_error,
        "simulated_points": len(bench.found),
    }
    if searched_only:
        lost = [ratio for ratio in ratios if not lockable[ratio]]
        if lost:
            raise RuntimeError(f"the searched band for N = {lost[0]} has no lock voltage "
                               f"inside the window once its pair is measured")
        result["searched_lock"] = {ratio: lockable[ratio][0] for ratio in ratios}
    else:
        result["lockable"] = lockable
    return result
