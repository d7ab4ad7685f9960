"""Charge pump currents at each trim code."""
import math
import re
from pathlib import Path

import numpy as np

from characterise import BUFFER, driver, heading, read_run, simulate

TRIM_CODES = 4
DIRECTIONS = ("up", "down")
LINE = re.compile(r"^pump trim (\d) (up|down) (\S+)\s*$")
POINT_LINE = re.compile(r"^pump at (\d+) trim (\d) (up|down) (\S+)\s*$")

# The tuning window is where every trim code's up and down currents stay within this
# share of their mid-rail values
WINDOW_TOLERANCE = 0.05
SWEEP_MARGIN_V = 0.15
SWEEP_STEP_V = 0.005

# The sweep is a slow transient ramp, because a DC sweep of this deck falls back on gmin
# stepping at every point and costs ten times as much. At 0.15 V/us the node's
# capacitance draws under 0.1 % of the pump current.
RAMP_START_S = 1e-6
RAMP_S = 10e-6
RAMP_STEP_S = 20e-9

# Fallback packet trains after an idle lead, which gives the current between packets.
# Each train's window runs on past its last packet until the next window, so that the
# dump node's recovery, which couples back into vctrl, is counted with its packets.
PACKETS = 8
PACKET_S = 10e-9
PACKET_PERIOD_S = 20e-9
LEAD_S = 20e-9
IDLE_S = 12e-9
MARGIN_S = 4e-9
PACKET_EDGE_S = 60e-12
FLL_STEP_S = 20e-12
FLL_MAX_STEP_S = 500e-12
# A train under a tenth of the 40 fC a packet that the fallback's 4 uA gives counts as dead
DEAD_CHARGE_C = 4e-15
FLL_LINE = re.compile(r"^fll (\w+) (up|down) (\S+) (\S+)\s*$")


def states():
    """(code, direction, pin levels) of every trim code and direction."""
    for code in range(TRIM_CODES):
        for direction in DIRECTIONS:
            up = direction == "up"
            yield code, direction, {"up": up, "up_b": not up, "down": not up, "down_b": up,
                                    "trim0": code & 1, "trim1": code >> 1}


def circuit(header, netlist, folder, vdd, title):
    """bias and charge_pump with vctrl held by a fixture."""
    lines = heading(title, header, netlist, folder, (BUFFER,), vdd)
    for pin in ("up", "up_b", "down", "down_b", "hold", "preset", "trim0", "trim1", "fll_up",
                "fll_down"):
        lines += driver(pin, "dc 0")
    lines += [
        *driver("enable", f"dc {vdd:g}"),
        "xbias enable ibias_pump ibias_vco vmid vdd 0 bias",
        "xcp up up_b down down_b hold preset trim0 trim1 fll_up fll_down ibias_pump vmid vctrl "
        "vdd 0 charge_pump",
        "* the ring's bias termination",
        "xvcoload ibias_vco ibias_vco 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 "
        "ad=0.58 as=0.58 pd=4.58 ps=4.58",
        f"vvctrl vctrl 0 dc {vdd / 2:g} pwl(0 {SWEEP_MARGIN_V:g} {RAMP_START_S:g} "
        f"{SWEEP_MARGIN_V:g} {RAMP_START_S + RAMP_S:g} {vdd - SWEEP_MARGIN_V:g})",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
    ]
    return lines


def deck(header, netlist, folder, vdd):
    """Operating points at mid-rail, and a sweep of vctrl over the supply, for every state."""
    lines = circuit(header, netlist, folder, vdd, "Pump currents")
    for code, direction, levels in states():
        for pin, high in levels.items():
            lines.append(f"alter v{pin}_source dc = {vdd if high else 0:g}")
        lines += ["alter vvctrl dc = {:g}".format(vdd / 2), "op", "let current = i(vvctrl)",
                  f"echo pump trim {code} {direction} $&current", "destroy all",
                  f"tran {RAMP_STEP_S / 10:g} {RAMP_START_S + RAMP_S:g} 0 {RAMP_STEP_S:g}",
                  f"wrdata sweep_{code}_{direction}.txt v(vctrl) i(vvctrl)", "destroy all"]
    lines += ["quit", ".endc", ".end"]
    return lines


def point_deck(header, netlist, folder, vdd, voltages):
    """Operating points at each given vctrl for every state."""
    lines = circuit(header, netlist, folder, vdd, "Pump currents at the lock voltages")
    for code, direction, levels in states():
        for pin, high in levels.items():
            lines.append(f"alter v{pin}_source dc = {vdd if high else 0:g}")
        for index, voltage in enumerate(voltages):
            lines += [f"alter vvctrl dc = {voltage:.6f}", "op", "let current = i(vvctrl)",
                      f"echo pump at {index} trim {code} {direction} $&current", "destroy all"]
    lines += ["quit", ".endc", ".end"]
    return lines


def train_start(direction):
    """Time of the first packet of the fll_up or fll_down train."""
    return LEAD_S + (PACKETS * PACKET_PERIOD_S + LEAD_S if direction == "down" else 0.0)


def train_stop():
    return train_start("down") + PACKETS * PACKET_PERIOD_S + LEAD_S


def train_window(direction):
    """Integration window of a train, from just before its first packet to the next window."""
    start = train_start(direction) - MARGIN_S
    stop = train_start("down") - MARGIN_S if direction == "up" else train_stop() - MARGIN_S
    return start, stop


def idle_window():
    """Window of the current between packets, before the first train."""
    return train_start("up") - MARGIN_S - IDLE_S, train_start("up") - MARGIN_S


def packet_source(direction, vdd, edge=PACKET_EDGE_S):
    """PWL of one direction's train, low at the operating point."""
    points = ["0 0"]
    for index in range(PACKETS):
        rise = train_start(direction) + index * PACKET_PERIOD_S
        points += [f"{rise:.6g} 0", f"{rise + edge:.6g} {vdd:g}",
                   f"{rise + PACKET_S:.6g} {vdd:g}", f"{rise + PACKET_S + edge:.6g} 0"]
    return f"dc 0 pwl({' '.join(points)})"


def packet_control(levels):
    """Transient lines of both trains at each named vctrl, {name: volts}, with the main pump held."""
    # Integrate with Gear, because trap rings in the current of a source on a switched node
    idle_start, idle_stop = idle_window()
    lines = ["option method=gear"]
    for name, voltage in levels.items():
        lines += [f"alter vvctrl dc = {voltage:.6f}",
                  f"tran {FLL_STEP_S:g} {train_stop():.6g} 0 {FLL_MAX_STEP_S:g}",
                  f"meas tran idle avg i(vvctrl) from={idle_start:.6g} to={idle_stop:.6g}"]
        for direction in DIRECTIONS:
            start, stop = train_window(direction)
            lines += [f"meas tran charge_{direction} integ i(vvctrl) from={start:.6g} to={stop:.6g}",
                      f"echo fll {name} {direction} $&charge_{direction} $&idle"]
        lines.append("destroy all")
    return lines


def parse_packets(output, names):
    """Signed charge per packet into vctrl of each (name, direction), the idle current taken off.

    Each line gives the train's integral over its window and the idle
    current before it.
    """
    found = {}
    for line in output.splitlines():
        if not line.strip().startswith("fll "):
            continue
        match = FLL_LINE.match(line.strip())
        if not match or match.group(1) not in names:
            raise ValueError(f"cannot read packet line {line.strip()!r}")
        key = (match.group(1), match.group(2))
        try:
            integral, idle = float(match.group(3)), float(match.group(4))
        except ValueError:
            raise ValueError(f"cannot read the charge in {line.strip()!r}") from None
        if not (math.isfinite(integral) and math.isfinite(idle)):
            raise ValueError(f"charge in {line.strip()!r} is not finite")
        if key in found:
            raise ValueError(f"packet train {key} appears twice")
        start, stop = train_window(key[1])
        found[key] = (integral - idle * (stop - start)) / PACKETS
    wanted = {(name, direction) for name in names for direction in DIRECTIONS}
    if set(found) != wanted:
        raise ValueError(f"packet trains missing: {sorted(wanted - set(found))}")
    return found


def packet_charges(found):
    """Positive charge per packet of each (name, direction), failing on a swapped or dead train."""
    charges = {}
    for (name, direction), charge in found.items():
        magnitude = charge if direction == "up" else -charge
        if magnitude < DEAD_CHARGE_C:
            raise ValueError(f"{name}: fll_{direction} moves {charge:g} C a packet into vctrl, "
                             "so the direction is swapped or dead")
        charges[(name, direction)] = magnitude
    return charges


def fll_deck(header, netlist, folder, vdd, voltages):
    """Both packet trains at each vctrl, with the main pump held as in the fallback."""
    lines = heading("Fallback packet trains", header, netlist, folder, (BUFFER,), vdd)
    for pin in ("up", "up_b", "down", "down_b", "hold", "preset", "trim0", "trim1"):
        high = pin in ("up_b", "down_b", "hold")
        lines += driver(pin, f"dc {vdd if high else 0:g}")
    for direction in DIRECTIONS:
        lines += driver(f"fll_{direction}", packet_source(direction, vdd))
    lines += [
        *driver("enable", f"dc {vdd:g}"),
        "xbias enable ibias_pump ibias_vco vmid vdd 0 bias",
        "xcp up up_b down down_b hold preset trim0 trim1 fll_up fll_down ibias_pump vmid vctrl "
        "vdd 0 charge_pump",
        "* the ring's bias termination",
        "xvcoload ibias_vco ibias_vco 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 "
        "ad=0.58 as=0.58 pd=4.58 ps=4.58",
        f"vvctrl vctrl 0 dc {vdd / 2:g}",
        ".control",
        "set num_threads=1",
    ]
    lines += packet_control({f"at{index}": voltage for index, voltage in enumerate(voltages)})
    lines += ["quit", ".endc", ".end"]
    return lines


def measure_fll(header, netlist, folder, corner, vdd, voltages, log=print):
    """Effective fallback currents, the charge of a train over its on-time, at each vctrl."""
    voltages = sorted(set(round(float(v), 6) for v in voltages))
    output = simulate(folder, "pump_fll", fll_deck(header, netlist, folder, vdd, voltages))
    names = [f"at{index}" for index in range(len(voltages))]
    charges = packet_charges(parse_packets(output, names))
    up = [charges[(name, "up")] / PACKET_S for name in names]
    down = [charges[(name, "down")] / PACKET_S for name in names]
    for voltage, source, sink in zip(voltages, up, down):
        log(f"pump {corner}: fallback at {voltage:.3f} V up {source * 1e6:.3f} uA, "
            f"down {sink * 1e6:.3f} uA ({source * PACKET_S * 1e15:.1f} and "
            f"{sink * PACKET_S * 1e15:.1f} fC a packet)")
    return {"vctrl_v": voltages, "up_a": up, "down_a": down}


def parse(output):
    """Current into vctrl of each (trim, direction) from the deck's echo lines."""
    found = {}
    for line in output.splitlines():
        match = LINE.match(line.strip())
        if not match:
            if line.startswith("pump trim"):
                raise ValueError(f"cannot read pump line {line!r}")
            continue
        key = (int(match.group(1)), match.group(2))
        try:
            value = float(match.group(3))
        except ValueError:
            raise ValueError(f"cannot read pump current in {line!r}") from None
        if not math.isfinite(value) or key in found:
            raise ValueError(f"pump line {line!r} is not finite or repeats a state")
        found[key] = value
    wanted = {(code, direction) for code in range(TRIM_CODES) for direction in DIRECTIONS}
    if set(found) != wanted:
        raise ValueError(f"pump states missing: {sorted(wanted - set(found))}")
    return found


def currents(found):
    """Up and down magnitudes and their mean at each trim code.

    Up must source current into vctrl and down must sink it, and every
    trim step must lower both.
    """
    up, down = [], []
    for code in range(TRIM_CODES):
        source, sink = found[(code, "up")], -found[(code, "down")]
        if source <= 0 or sink <= 0:
            raise ValueError(f"trim {code}: up gives {source:g} A and down {-sink:g} A into vctrl, "
                             "so a direction is swapped or dead")
        up.append(source)
        down.append(sink)
    for name, values in (("up", up), ("down", down)):
        if any(later >= earlier for earlier, later in zip(values, values[1:])):
            raise ValueError(f"{name} current does not fall with the trim code: {values}")
    mean = [(a + b) / 2 for a, b in zip(up, down)]
    return {"up_a": up, "down_a": down, "icp_a": mean}


def parse_points(output, count):
    """Current into vctrl of each (voltage index, trim, direction) from the point deck."""
    found = {}
    for line in output.splitlines():
        match = POINT_LINE.match(line.strip())
        if not match:
            if line.startswith("pump at"):
                raise ValueError(f"cannot read pump line {line!r}")
            continue
        key = (int(match.group(1)), int(match.group(2)), match.group(3))
        try:
            value = float(match.group(4))
        except ValueError:
            raise ValueError(f"cannot read pump current in {line!r}") from None
        if not math.isfinite(value) or key in found:
            raise ValueError(f"pump line {line!r} is not finite or repeats a state")
        found[key] = value
    wanted = {(index, code, direction) for index in range(count)
              for code in range(TRIM_CODES) for direction in DIRECTIONS}
    if set(found) != wanted:
        raise ValueError(f"pump states missing: {sorted(wanted - set(found))[:4]}")
    return found


def window(voltages, up, down, mid_up, mid_down, vmid, tolerance=WINDOW_TOLERANCE):
    """Widest span of vctrl around vmid where every current stays within tolerance of mid-rail.

    up and down hold one row a voltage and one column a trim code. Each edge
    is interpolated where the largest departure crosses the tolerance, and an
    edge that the sweep does not reach fails.
    """
    voltages = np.asarray(voltages, dtype=float)
    departure = np.max(np.concatenate([np.abs(np.asarray(up) / np.asarray(mid_up) - 1),
                                       np.abs(np.asarray(down) / np.asarray(mid_down) - 1)],
                                      axis=1), axis=1)
    centre = int(np.argmin(np.abs(voltages - vmid)))
    if departure[centre] > tolerance:
        raise ValueError(f"pump departs {100 * departure[centre]:.1f} % from its mid-rail "
                         f"current at {voltages[centre]:g} V")
    edges = []
    for step in (-1, 1):
        index = centre
        while 0 <= index + step < voltages.size and departure[index + step] <= tolerance:
            index += step
        if not 0 <= index + step < voltages.size:
            raise ValueError(f"pump stays within {100 * tolerance:g} % up to the sweep's end "
                             f"at {voltages[index]:g} V, so the window's edge is not measured")
        inside, outside = departure[index], departure[index + step]
        share = (tolerance - inside) / (outside - inside)
        edges.append(float(voltages[index] + share * (voltages[index + step] - voltages[index])))
    return tuple(edges)


def measure(header, netlist, folder, corner, vdd, log=print):
    """Currents at mid-rail, their sweep over vctrl and the tuning window they give."""
    output = simulate(folder, "pump", deck(header, netlist, folder, vdd))
    result = currents(parse(output))
    for code in range(TRIM_CODES):
        log(f"pump {corner}: trim {code} up {result['up_a'][code] * 1e6:.2f} uA, "
            f"down {result['down_a'][code] * 1e6:.2f} uA")

    # Read each state's sweep, up sourcing into vctrl and down sinking from it
    voltages = np.arange(SWEEP_MARGIN_V, vdd - SWEEP_MARGIN_V + 1e-9, SWEEP_STEP_V)
    sweeps = {}
    for code, direction, _ in states():
        data = read_run(Path(folder) / f"sweep_{code}_{direction}.txt", RAMP_START_S + RAMP_S,
                        f"pump sweep {code} {direction}")
        ramp = data[data[:, 0] >= RAMP_START_S]
        if np.any(np.diff(ramp[:, 1]) <= 0):
            raise ValueError(f"vctrl does not rise through pump sweep {code} {direction}")
        sign = 1 if direction == "up" else -1
        sweeps[(code, direction)] = (voltages, sign * np.interp(voltages, ramp[:, 1], ramp[:, 2]))
    up = np.column_stack([sweeps[(code, "up")][1] for code in range(TRIM_CODES)])
    down = np.column_stack([sweeps[(code, "down")][1] for code in range(TRIM_CODES)])
    low, high = window(voltages, up, down, result["up_a"], result["down_a"], vdd / 2)
    log(f"pump {corner}: every current within {100 * WINDOW_TOLERANCE:g} % of mid-rail "
        f"from {low:.3f} to {high:.3f} V")
    result.update({"window_v": (low, high), "sweep_v": voltages.tolist(),
                   "sweep_up_a": up.tolist(), "sweep_down_a": down.tolist()})
    return result


def measure_at(header, netlist, folder, corner, vdd, voltages, log=print):
    """Up and down currents of every trim code at each of the given voltages."""
    voltages = sorted(set(round(float(v), 6) for v in voltages))
    output = simulate(folder, "pump_lock", point_deck(header, netlist, folder, vdd, voltages))
    found = parse_points(output, len(voltages))
    up = [[found[(index, code, "up")] for code in range(TRIM_CODES)]
          for index in range(len(voltages))]
    down = [[-found[(index, code, "down")] for code in range(TRIM_CODES)]
            for index in range(len(voltages))]
    if np.any(np.array(up) <= 0) or np.any(np.array(down) <= 0):
        raise ValueError("a pump direction gives no current at a lock voltage")
    for voltage, row_up, row_down in zip(voltages, up, down):
        log(f"pump {corner}: at {voltage:.3f} V trim 0 up {row_up[0] * 1e6:.2f} uA, "
            f"down {row_down[0] * 1e6:.2f} uA")
    return {"vctrl_v": voltages, "up_a": up, "down_a": down}
