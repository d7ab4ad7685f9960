"""Charge pump currents at each trim code."""
import math
import re

from characterise import BUFFER, driver, heading, simulate

TRIM_CODES = 4
DIRECTIONS = ("up", "down")
LINE = re.compile(r"^pump trim (\d) (up|down) (\S+)\s*$")


def deck(header, netlist, folder, vdd):
    """bias and charge_pump with vctrl held at mid-rail, one operating point a state."""
    lines = heading("Pump currents", header, netlist, folder, (BUFFER,), vdd)
    for pin in ("up", "up_b", "down", "down_b", "hold", "preset", "trim0", "trim1"):
        lines += driver(pin, "dc 0")
    lines += [
        *driver("enable", f"dc {vdd:g}"),
        "xbias enable ibias_pump ibias_vco vmid vdd 0 bias",
        "xcp up up_b down down_b hold preset trim0 trim1 ibias_pump vmid vctrl vdd 0 charge_pump",
        "* the ring's bias termination",
        "xvcoload ibias_vco ibias_vco 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 "
        "ad=0.58 as=0.58 pd=4.58 ps=4.58",
        f"vvctrl vctrl 0 {vdd / 2:g}",
        ".control",
        "set num_threads=1",
    ]
    for code in range(TRIM_CODES):
        for direction in DIRECTIONS:
            up = direction == "up"
            levels = {"up": up, "up_b": not up, "down": not up, "down_b": up,
                      "trim0": code & 1, "trim1": code >> 1}
            for pin, high in levels.items():
                lines.append(f"alter v{pin}_source dc = {vdd if high else 0:g}")
            lines += ["op", "let current = i(vvctrl)",
                      f"echo pump trim {code} {direction} $&current"]
    lines += ["quit", ".endc", ".end"]
    return lines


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


def measure(header, netlist, folder, corner, vdd, log=print):
    output = simulate(folder, "pump", deck(header, netlist, folder, vdd))
    result = currents(parse(output))
    for code in range(TRIM_CODES):
        log(f"pump {corner}: trim {code} up {result['up_a'][code] * 1e6:.2f} uA, "
            f"down {result['down_a'][code] * 1e6:.2f} uA")
    return result
