"""Netlist rules of the hand-written blocks."""
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BLOCKS = ["bias", "pfd", "charge_pump", "loop_filter", "ring", "ring_bias", "phase_splitter",
          "steering_divider", "divider45", "clock_mux", "output_driver"]
# Levels above leaf blocks, which hold nothing but one instance of each leaf
LEVELS = {"vco": ("ring", "ring_bias")}
TRANSISTOR = re.compile(r"sky130_fd_pr__[np]fet_01v8\w*")
DRAWN = ("steering_divider", "ring")
KIT_PASSIVE = re.compile(r"sky130_fd_pr__(cap_mim_m3_[12]|res_\w+)")


def cards(path):
    """Netlist cards of a file, continuation lines joined and comments dropped."""
    joined = []
    for line in Path(path).read_text().splitlines():
        line = re.split(r"\s[$;]", line)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return joined


def subcircuit(name):
    body = cards(ROOT / "circuits" / f"{name}.spice")
    heads = [index for index, card in enumerate(body) if card.lower().startswith(".subckt")]
    if len(heads) != 1 or body[heads[0]].split()[1] != name:
        raise ValueError(f"{name}.spice must define exactly one subcircuit named {name}")
    ends = [index for index, card in enumerate(body) if card.lower().startswith(".ends")]
    if len(ends) != 1:
        raise ValueError(f"{name}.spice must close its subcircuit once")
    return body[heads[0]].split()[2:], body[heads[0] + 1:ends[0]]


def instance_nets(card):
    """Nets of an instance card: the words before the first name=value and the model."""
    words = card.split()
    positional = [word for word in words[1:] if "=" not in word]
    return positional[:-1]


def shared_estimates(name):
    """Ports of a leaf block whose net carries its wire estimate, or its extracted wiring, in a sibling.

    A drawn sibling's extraction holds the wiring of every net that joins it.
    """
    for level, leaves in LEVELS.items():
        if name not in leaves:
            continue
        _, body = subcircuit(level)
        joined = {card.split()[-1]: instance_nets(card) for card in body}
        covered = set()
        for sibling in leaves:
            ports, cards = subcircuit(sibling)
            estimated = {card.split()[1] for card in cards if card.split()[0].lower().startswith("cw")}
            if sibling != name and sibling in DRAWN:
                covered |= set(joined[sibling]) - {"vdd", "vss"}
            elif sibling != name:
                covered |= {net for port, net in zip(ports, joined[sibling]) if port in estimated}
        return {port for port, net in zip(subcircuit(name)[0], joined[name]) if net in covered}
    return set()


def check_block(name, drawn=False, shared=()):
    """Problems with one block, as text lines.

    A drawn block gets its wiring from extraction, so it must carry no wire
    estimate. A port in shared carries its estimate in a sibling block.
    """
    ports, body = subcircuit(name)
    problems = []
    nets, wire_caps = set(ports), {}
    for card in body:
        words = card.split()
        element = words[0].lower()
        if re.search(r"\b(m|mult)\s*=", card, re.I):
            problems.append(f"{words[0]}: multiplier on an instance")
        if element.startswith("x"):
            nets.update(instance_nets(card))
            if TRANSISTOR.search(card):
                for key in ("ad", "as", "pd", "ps"):
                    if not re.search(rf"\b{key}\s*=", card):
                        problems.append(f"{words[0]}: no {key}")
        elif element.startswith("cw") and drawn:
            problems.append(f"{words[0]}: wire estimate in a drawn block")
        elif element.startswith("cw"):
            wire_caps[words[1]] = wire_caps.get(words[1], 0) + 1
        elif element[0] in "rclvieghfbsw":
            problems.append(f"{words[0]}: ideal element in a design file")
    nets -= {"vdd", "vss"} | set(shared)
    if drawn:
        return problems
    for net in sorted(nets - set(wire_caps)):
        problems.append(f"net {net}: no wire capacitor")
    return problems


@pytest.mark.parametrize("name", BLOCKS)
def test_block_follows_netlist_rules(name):
    print(f"checking {name}")
    assert check_block(name, drawn=name in DRAWN, shared=shared_estimates(name)) == []


@pytest.mark.parametrize("level", LEVELS)
def test_level_holds_only_its_leaf_blocks(level):
    print(f"checking the level {level}")
    ports, body = subcircuit(level)
    assert sorted(card.split()[-1] for card in body) == sorted(LEVELS[level])
    nets = set(ports)
    for card in body:
        assert card.lower().startswith("x"), f"{card.split()[0]}: not an instance"
        leaf = card.split()[-1]
        assert len(instance_nets(card)) == len(subcircuit(leaf)[0]), f"{card.split()[0]}: ports differ"
        nets.update(instance_nets(card))

    # Join every inner net of the level to both leaves
    for net in nets - set(ports):
        assert all(net in instance_nets(card) for card in body), f"net {net} reaches one leaf"


def test_shared_ports_carry_their_estimate_in_the_sibling():
    assert shared_estimates("ring_bias") == {"pff", "nff", "pb", "nb", "en_b"}
    assert shared_estimates("ring") == set()
    assert shared_estimates("bias") == set()


def test_check_finds_each_slip(tmp_path, monkeypatch):
    # Check a block with one of each slip
    (tmp_path / "circuits").mkdir()
    (tmp_path / "circuits" / "bad.spice").write_text(
        "* Bad block\n"
        ".subckt bad a y vdd vss\n"
        "xn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58\n"
        "xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58\n"
        "xu y z vdd vss unit\n"
        "xm z a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2\n"
        "r1 a vss 1k\n"
        "cwa a vss 1f\n"
        "cwy y vss 1f\n"
        "cwvdd vdd vss 1f\n"
        ".ends bad\n")
    monkeypatch.setattr(__import__(__name__), "ROOT", tmp_path)
    problems = check_block("bad")
    assert "xn: no ps" in problems
    assert "xm: multiplier on an instance" in problems
    assert "r1: ideal element in a design file" in problems
    assert "net z: no wire capacitor" in problems
    assert not any(problem.startswith("xp") for problem in problems)


def test_drawn_block_refuses_wire_estimates(tmp_path, monkeypatch):
    # Refuse a wire estimate left in a drawn block, and ask for none
    (tmp_path / "circuits").mkdir()
    (tmp_path / "circuits" / "drawn.spice").write_text(
        "* Drawn block\n"
        ".subckt drawn a y vdd vss\n"
        "xn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58\n"
        "xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58\n"
        "cwy y vss 1f\n"
        ".ends drawn\n")
    monkeypatch.setattr(__import__(__name__), "ROOT", tmp_path)
    assert check_block("drawn", drawn=True) == ["cwy: wire estimate in a drawn block"]
    assert check_block("drawn") == ["net a: no wire capacitor"]


def test_missing_block_fails(tmp_path, monkeypatch):
    # Fail on a missing file and on a file without its subcircuit
    (tmp_path / "circuits").mkdir()
    (tmp_path / "circuits" / "empty.spice").write_text("* Empty\n")
    monkeypatch.setattr(__import__(__name__), "ROOT", tmp_path)
    with pytest.raises(FileNotFoundError):
        check_block("absent")
    with pytest.raises(ValueError):
        check_block("empty")
