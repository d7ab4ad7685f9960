#!/usr/bin/env python3
"""Charge pump currents, fallback packets and held leakage"""

import math
import re
import resource
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import characterise  # noqa: E402
import environment  # noqa: E402
from characterise import pump  # noqa: E402
from measure import check_run_log  # noqa: E402

KIT_CELLS = ("sky130_fd_sc_hd__buf_2",)
WINDOW_MARGIN = 0.45
LEVELS = ("low", "mid", "high")
TRAIN_LEVELS = ("low", "high")
DIRECTIONS = ("up", "down")
CONTROLS = ("up", "up_b", "down", "down_b", "hold", "preset", "trim0", "trim1")
TIMEOUT_S = 300
LINE = re.compile(r"^pump\s+(\S+)\s+(\S+)\s+(\S+)\s*$")
LEAK_LINE = re.compile(r"^leak\s+(\S+)\s+(\S+)\s*$")
# An operating point that falls back to a transient is not settled on a node that only leakage moves
FAILURE = re.compile(r"(?i:\s*error)|.*aborted|.*no such vector|(?i:.*transient op started)")


# Measurement

def levels(vdd):
    """vctrl at the low end of the tuning window, at mid-rail and at the high end."""
    return {"low": WINDOW_MARGIN, "mid": vdd / 2, "high": vdd - WINDOW_MARGIN}


def echo_values(output, tag, pattern, read_key, what):
    """One finite value for each key of the deck's echo lines that start with tag.

    read_key turns a line's match into its key, or None for a key the deck
    never writes.
    """
    found = {}
    for line in output.splitlines():
        if not line.strip().startswith(f"{tag} "):
            continue
        match = pattern.match(line.strip())
        key = read_key(match) if match else None
        if key is None:
            raise ValueError(f"cannot read {tag} line {line.strip()!r}")
        try:
            value = float(match.group(match.re.groups))
        except ValueError:
            raise ValueError(f"cannot read the {what} in {line.strip()!r}") from None
        if not math.isfinite(value):
            raise ValueError(f"{what} in {line.strip()!r} is not finite")
        if key in found:
            raise ValueError(f"{tag} {key} appears twice")
        found[key] = value
    return found


def parse(output):
    """Current into the vctrl source for each (level, direction) from the deck's echo lines."""
    found = echo_values(output, "pump", LINE, lambda match: (
        (match.group(1), match.group(2))
        if match.group(1) in LEVELS and match.group(2) in DIRECTIONS else None), "current")
    wanted = {(level, direction) for level in LEVELS for direction in DIRECTIONS}
    if set(found) != wanted:
        raise ValueError(f"pump states missing: {sorted(wanted - set(found))}")
    return found


def parse_leakage(output):
    """Current into the vctrl source at each level with the main pump held, from the leak lines."""
    found = echo_values(output, "leak", LEAK_LINE,
                        lambda match: match.group(1) if match.group(1) in LEVELS else None, "leakage")
    missing = [level for level in LEVELS if level not in found]
    if missing:
        raise ValueError(f"held leakage missing at {', '.join(missing)}")
    return found


def leak_figures(leakage):
    """Signed leakage into vctrl in nA at each level, and the largest magnitude."""
    results = {f"hold_leak_{level}_na": leakage[level] * 1e9 for level in LEVELS}
    results["hold_leak_na"] = max(abs(leakage[level]) for level in LEVELS) * 1e9
    return results


def mismatch_pct(up, down):
    """100 |up - down| / mean of two current magnitudes, both positive."""
    numbers = []
    for name, value in (("up", up), ("down", down)):
        try:
            number = float(value)
        except (TypeError, ValueError):
            raise ValueError(f"{name} current is {value!r}") from None
        if isinstance(value, bool) or not math.isfinite(number):
            raise ValueError(f"{name} current is {value!r}")
        if number <= 0:
            raise ValueError(f"{name} current is {number:g} A, not a positive magnitude")
        numbers.append(number)
    up, down = numbers
    return 100 * abs(up - down) / ((up + down) / 2)


def currents(found):
    """Up and down magnitudes at each level from the currents into the vctrl source.

    Up must source current into vctrl and down must sink it, otherwise a
    direction is swapped or dead.
    """
    result = {}
    for level in LEVELS:
        up, down = found[(level, "up")], -found[(level, "down")]
        if up <= 0 or down <= 0:
            raise ValueError(f"{level}: up gives {up:g} A and down {-down:g} A into vctrl, "
                             "so a direction is swapped or dead")
        result[level] = (up, down)
    return result


def worst_level(mismatch):
    """Level with the largest mismatch and its value."""
    if not mismatch:
        raise ValueError("no mismatch to compare")
    worst = max(mismatch, key=mismatch.get)
    return worst, mismatch[worst]


def figures(found):
    """Figures of one run from the parsed currents."""
    pairs = currents(found)
    mismatch = {level: mismatch_pct(*pairs[level]) for level in LEVELS}
    worst, worst_value = worst_level(mismatch)
    results = {
        "mismatch_pct": mismatch["mid"],
        "i_up_ua": pairs["mid"][0] * 1e6,
        "i_down_ua": pairs["mid"][1] * 1e6,
    }
    for level in ("low", "high"):
        results[f"mismatch_{level}_pct"] = mismatch[level]
        results[f"i_up_{level}_ua"] = pairs[level][0] * 1e6
        results[f"i_down_{level}_ua"] = pairs[level][1] * 1e6
    results["mismatch_window_pct"] = worst_value
    return results, worst


# Deck

def deck(header, netlist, kit, vdd):
    """bias and charge_pump as in the core, one operating point for each vctrl level and direction.

    Then both fallback packet trains run at the low and high levels, and one
    operating point at each level reads the leakage of the held pump.
    """
    lines = [
        "* Pump current bench",
        f".include {header}",
        f".include {netlist}",
        kit,
        "",
        "* supplies, the bench supply feeds the control drivers",
        f"Vvdd vdd 0 {vdd:g}",
        f"Vbench vbench 0 {vdd:g}",
        "Vvss vss 0 0",
        "",
        "* controls through kit buffers",
    ]
    for pin in ("enable", *CONTROLS):
        lines += [f"V{pin}_source {pin}_source 0 {vdd if pin == 'enable' else 0:g}",
                  f"Xbuf_{pin} {pin}_source vss vss vbench vbench {pin} sky130_fd_sc_hd__buf_2"]
    lines += [
        "",
        "Xbias enable ibias_pump ibias_vco vmid vdd vss bias",
        "Vmpump ibias_pump pump_in 0",
        "Xcp up up_b down down_b hold preset trim0 trim1 fll_up fll_down pump_in vmid vctrl vdd vss "
        "charge_pump",
        "",
        "* the ring's bias termination, a copy of its floor mirror's diode (w=4 l=2)",
        "* Only the diode's voltage reaches the bias at DC, so the ring stays out of the cell list.",
        "Xvcoload ibias_vco ibias_vco vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 "
        "ad=1.16 as=1.16 pd=8.58 ps=8.58",
        "",
        "* fallback packet trains through kit buffers",
        "* These come after the other instances, so that each mismatch sample draws the same",
        "* values for the devices that the bench held before them.",
    ]
    for direction in DIRECTIONS:
        pin = f"fll_{direction}"
        lines += [f"V{pin}_source {pin}_source 0 {pump.packet_source(direction, vdd)}",
                  f"Xbuf_{pin} {pin}_source vss vss vbench vbench {pin} sky130_fd_sc_hd__buf_2"]
    lines += [
        "",
        "* vctrl held by the bench",
        f"Vvctrl vctrl 0 {vdd / 2:g}",
        "",
        "* working point of the bias core, so that the operating point needs no start-up",
        f".nodeset v(xbias.vp)={vdd - 1.15:g} v(xbias.vgn)=0.7",
        "",
        ".control",
        "set num_threads=1",
    ]

    # Run one operating point a state and destroy its plot, so a failed point leaves no old value.
    # In a static state the replica amplifier can't carry the whole off current, so the dump node
    # leaves vctrl. That moves only the off branch, which is not measured.
    for level, vctrl in levels(vdd).items():
        lines.append(f"alter vvctrl dc = {vctrl:g}")
        for direction in DIRECTIONS:
            up = direction == "up"
            states = {"up": up, "up_b": not up, "down": not up, "down_b": up}
            for pin, high in states.items():
                lines.append(f"alter v{pin}_source dc = {vdd if high else 0:g}")
            lines += ["op",
                      "let current = i(vvctrl)",
                      "let bias = i(vmpump)",
                      f"echo pump {level} {direction} $&current",
                      f"echo bias {level} {direction} $&bias",
                      "destroy all"]

    # Run the fallback's packet trains with the main pump held, as in the fallback
    for pin, high in {"up": False, "up_b": True, "down": False, "down_b": True, "hold": True}.items():
        lines.append(f"alter v{pin}_source dc = {vdd if high else 0:g}")
    train_levels = {name: value for name, value in levels(vdd).items() if name in TRAIN_LEVELS}
    lines += pump.packet_control(train_levels)

    # Read the held pump's leakage last, so the points above keep their figures
    for pin, high in {"up": False, "up_b": True, "down": False, "down_b": True, "hold": True}.items():
        lines.append(f"alter v{pin}_source dc = {vdd if high else 0:g}")
    for level, vctrl in levels(vdd).items():
        lines += [f"alter vvctrl dc = {vctrl:g}",
                  "op",
                  "let leak = i(vvctrl)",
                  f"echo leak {level} $&leak",
                  "destroy all"]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def simulate(header, netlist, run_dir, vdd):
    kit = environment.kit_cells(KIT_CELLS, header, netlist, run_dir)
    return characterise.simulate(run_dir, "cp", deck(header, netlist, kit, vdd).splitlines(),
                                 timeout=TIMEOUT_S, failure=FAILURE)


def bias_current(output):
    """Least pump bias current over the states, from the deck's bias lines."""
    values = []
    for line in output.splitlines():
        words = line.split()
        if words[:1] == ["bias"]:
            if len(words) != 4:
                raise ValueError(f"cannot read bias line {line.strip()!r}")
            try:
                values.append(float(words[3]))
            except ValueError:
                raise ValueError(f"cannot read the bias current in {line.strip()!r}") from None
    if len(values) != len(LEVELS) * len(DIRECTIONS):
        raise ValueError(f"{len(values)} bias currents, expected {len(LEVELS) * len(DIRECTIONS)}")
    return min(values)


def packet_figures(output):
    """Charge per packet in fC of each direction at both ends of the window."""
    charges = pump.packet_charges(pump.parse_packets(output, TRAIN_LEVELS))
    return {f"fll_charge_{direction}_{level}_fc": charges[(level, direction)] * 1e15
            for direction in DIRECTIONS for level in TRAIN_LEVELS}


def read_output(output):
    """Currents into vctrl, the least pump bias current, the packet charges and the held leakage.

    The log must show no abort.
    """
    check_run_log(output, "cp deck")
    return parse(output), bias_current(output), packet_figures(output), parse_leakage(output)


def main():
    environment.report_cpu_time()
    header, netlist, run_dir, corner, vdd = environment.signoff_environment("cp")
    started = time.time()
    print(f"cp {corner}: six operating points, the fallback's packet trains and three held points "
          f"at vdd = {vdd:g} V", file=sys.stderr, flush=True)
    found, ibias, charges, leakage = read_output(simulate(header, netlist, run_dir, vdd))
    results, worst = figures(found)
    results["ibias_pump_ua"] = ibias * 1e6
    results.update(charges)
    for level, vctrl in levels(vdd).items():
        suffix = "" if level == "mid" else f"_{level}"
        up, down = results[f"i_up{suffix}_ua"], results[f"i_down{suffix}_ua"]
        print(f"cp {corner}: vctrl {vctrl:.3f} V  up {up:.3f} uA  down {down:.3f} uA  "
              f"up - down {up - down:+.3f} uA", file=sys.stderr, flush=True)
    print(f"cp {corner}: largest mismatch in the window at the {worst} level", file=sys.stderr, flush=True)
    for level in TRAIN_LEVELS:
        up, down = (charges[f"fll_charge_{direction}_{level}_fc"] for direction in DIRECTIONS)
        print(f"cp {corner}: vctrl {levels(vdd)[level]:.3f} V  fallback packet up {up:.2f} fC  "
              f"down {down:.2f} fC", file=sys.stderr, flush=True)
    results.update(leak_figures(leakage))
    for level, vctrl in levels(vdd).items():
        print(f"cp {corner}: vctrl {vctrl:.3f} V  held pump leaks {leakage[level] * 1e9:+.3f} nA into vctrl",
              file=sys.stderr, flush=True)
    results["run_time_s"] = time.time() - started
    results["cpu_time_s"] = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, OSError) as error:
        print(f"cp bench: {error}", file=sys.stderr)
        sys.exit(1)
