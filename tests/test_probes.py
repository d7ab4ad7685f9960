# Probes of the benches against the circuits' hierarchy

import re
from pathlib import Path

import numpy as np
import pytest

import bypass
import cosim
import environment
import loop
from conftest import missing_probes

ROOT = Path(__file__).resolve().parents[1]
# Cells that the benches' decks instantiate under these names
TOP = {"xcore": "pll_core", "xvco": "vco", "xbias": "bias", "xlf": "loop_filter",
       "xsteer": "steering_divider"}
DOTTED = re.compile(r"(?<![\w.@])(x\w*(?:\.[\w#]+)+)(?![\w{])")
DEVICE = re.compile(r"@m\.[\w.]+\.m\w+\[\w+\]")


def circuits_text():
    return "\n".join(path.read_text() for path in sorted((ROOT / "circuits").glob("*.spice")))


def deck_probes(text):
    """Instances of a deck's top level (name: cell) and the names below them that it uses."""
    body = re.sub(r"(?ims)^\.control\b.*?^\.endc\b", "", text)
    top = {}
    for line in body.lower().splitlines():
        words = [word for word in line.split() if "=" not in word]
        if words and words[0].startswith("x"):
            top[words[0]] = words[-1]
    names = {name for name in DOTTED.findall(text.lower()) if name.split(".")[0] in top}
    return top, sorted(names | set(DEVICE.findall(text.lower())))


def test_every_probe_in_the_bench_sources_exists():
    print("bench sources: every literal name below xcore, xvco, xbias, xlf and xsteer")
    text = circuits_text()
    sources = sorted((ROOT / "benches").glob("*.py")) + sorted((ROOT / "benches" / "characterise").glob("*.py"))
    found = {}
    for source in sources:
        for name in DOTTED.findall(source.read_text()):
            if name.split(".")[0].lower() in TOP:
                found.setdefault(name, source.name)
    assert {"xcore.xvco.xring.o1", "xvco.xring.o1", "xvco.pff", "xvco.xring_bias.pf",
            "xcore.xvco.xring.ta"} <= set(found)
    missing = missing_probes(found, text, TOP)
    assert missing == [], [f"{name} in {found[name]}" for name in missing]


def test_an_old_probe_is_refused():
    text = circuits_text()
    assert missing_probes(["xvco.o1", "xcore.xvco.ta", "xvco.xring.pf", "xvco.xring.xphf1"], text, TOP) == \
        ["xvco.o1", "xcore.xvco.ta", "xvco.xring.pf", "xvco.xring.xphf1"]
    assert missing_probes(["@m.xvco.xring.xphf1.msky130_fd_pr__nfet_01v8[gm]"], text, TOP) != []
    assert missing_probes(["@m.xvco.xring.xphf1.msky130_fd_pr__pfet_01v8_lvt[gm]"], text, TOP) == []


@pytest.fixture
def setup(tmp_path):
    """A loop setup on the netlist that the benches build from circuits/, kit cells stubbed."""
    netlist = tmp_path / "cells.spice"
    stubs = "".join(f".subckt {cell} a\n.ends\n" for cell in loop.KIT_CELLS)
    netlist.write_text(stubs + "\n".join(path.read_text() for path in environment.schematics(loop.CELLS)))
    header = tmp_path / "header.spice"
    header.write_text("* corner\n")
    return loop.Setup("tt", 10, header, environment.with_levels(netlist, tmp_path), tmp_path / "run", 1.8)


def check_deck(text, setup):
    top, names = deck_probes(text)
    assert top["xcore"] == "pll_core"
    check_core_pins(text)
    netlist = setup.netlist.read_text() + setup.core.read_text()
    assert names and missing_probes(names, netlist, top) == []
    return names


def check_core_pins(text):
    """The core's instance has a node for every port, and a kit buffer drives each fallback pin."""
    ports = re.search(r"(?ims)^\.subckt\s+pll_core\s+(.*?)\n(?!\+)",
                      (ROOT / "circuits" / "pll_core.spice").read_text()).group(1)
    ports = ports.replace("\n+", " ").split()
    core = re.search(r"(?m)^xcore\s+(.*)$", text).group(1).split()
    assert core[-1] == "pll_core" and len(core) - 1 == len(ports)
    assert core[ports.index("fll_up")] == "fll_up" and core[ports.index("fll_down")] == "fll_down"
    for pin in ("fll_up", "fll_down"):
        drivers = re.findall(rf"(?m)^x\w+ \S+ 0 0 vbench vbench {pin} sky130_fd_sc_hd__buf_2$", text)
        assert len(drivers) == 1, f"{pin} has {len(drivers)} drivers"


def test_loop_decks_probe_the_split_ring(setup):
    print("loop decks: closed loop and open-loop trials")
    path, _ = loop.deck(setup, "closed", 12, 0.9, 100e-9, ref=20e-9, release=30e-9,
                        save=["v(xcore.fb)", "v(xcore.xvco.pff)", "v(xcore.xvco.nff)"])
    assert "xcore.xvco.xring.o1" in check_deck(path.read_text(), setup)
    assert "xcore.xvco.xring.o1" in check_deck(loop.open_loop_deck(setup), setup)


def test_cosimulated_decks_probe_the_split_ring(setup):
    print("co-simulated decks: the refloss and bypass core with the bypass bench's duty devices")
    vvp = setup.folder / "logic.vvp"
    vvp.write_text("")
    cases = bypass.plan()
    for number, case in enumerate(cases):
        case.pin = 100e-9 * (number + 1)
    extra = bypass.skew_lines(cases, 1.8, "tt")
    path, _ = cosim.core_deck(setup, "bypass", 0.9, 1e-6, None, 20e-12, save=list(bypass.SAVE),
                              extra=extra)
    names = check_deck(path.read_text(), setup)
    assert {"xcore.xvco.xring.ta", "xcore.xvco.xring.o3", "xcore.xvco.xring.o1"} <= set(names)


def test_ring_benches_probe_the_split_ring(monkeypatch, tmp_path):
    print("vco, floor, divider and duty decks")
    import divider
    import duty
    import floor
    import vco
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    header = tmp_path / "header.spice"
    header.write_text(".include sky130_fd_sc_hd.spice\n")
    cells = ["bias", "vco", "phase_splitter", "steering_divider", "divider45", "clock_mux", "output_driver"]
    netlist = tmp_path / "cells.spice"
    netlist.write_text("\n".join(path.read_text() for path in environment.schematics(cells)))
    texts = {
        "vco": vco.deck(header, netlist, 1.8, [(12, 0.9)]),
        "floor": "\n".join(floor.deck(header, netlist, tmp_path, 1.8)),
        "divider": divider.ring_deck(header, netlist, "", 1.8),
        "duty": duty.deck(header, netlist, [], "", 1.8, 1e9, tmp_path / "duty.txt"),
    }
    for name, text in texts.items():
        top, names = deck_probes(text)
        assert top["xvco"] == "vco"
        assert "xvco.xring.o1" in names, name
        assert missing_probes(names, netlist.read_text(), top) == [], name
    assert {"xvco.pff", "xvco.nff", "xvco.xring_bias.pf", "xvco.xring_bias.nf"} <= \
        set(deck_probes(texts["floor"])[1])
