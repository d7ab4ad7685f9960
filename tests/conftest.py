import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))


def ngspice_on_path(tmp_path, monkeypatch, script):
    """Put a stand-in ngspice, the given Python script, first on PATH."""
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    wrapper = bin_folder / "ngspice"
    wrapper.write_text(f"#!/bin/sh\nexec {sys.executable} {script} \"$@\"\n")
    wrapper.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_folder}{os.pathsep}{os.environ['PATH']}")
    return bin_folder


def subcircuits(text):
    """Ports, nets and instances (name: model) of each subcircuit of a netlist text, in lower case."""
    cells, current = {}, None
    lines = []
    for raw in text.lower().splitlines():
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    for line in lines:
        words = line.split()
        positional = [word for word in words[1:] if "=" not in word]
        if words[0] == ".subckt":
            current = {"ports": positional[1:], "nets": set(positional[1:]), "instances": {}}
            cells[positional[0]] = current
        elif words[0] == ".ends":
            current = None
        elif current is not None and words[0][0] == "x":
            current["instances"][words[0]] = positional[-1]
            current["nets"].update(positional[:-1])
        elif current is not None and words[0][0] in "mrcdlvi":
            current["nets"].update(positional[:2 if words[0][0] != "m" else 4])
    return cells


def missing_probes(names, text, top):
    """Names below an instance (xvco.xring.o1, @m.xvco.xring.xphf1.mMODEL[gm]) that the netlist lacks.

    top maps each instance of the deck to its cell. A node's last word must be
    a net of the cell it reaches, and a device probe's last instance must be
    of the model that the probe names.
    """
    cells = subcircuits(text)
    missing = []
    for name in names:
        device = re.fullmatch(r"@m\.(.+)\.m(\w+)\[\w+\]", name.lower())
        words = (device.group(1) if device else name.lower()).split(".")
        cell = cells.get(top.get(words[0], ""))
        trail = words[1:] if device else words[1:-1]
        for instance in trail[:-1] if device else trail:
            cell = cells.get(cell["instances"].get(instance, "")) if cell else None
        if cell is None:
            missing.append(name)
        elif device and cell["instances"].get(trail[-1]) != device.group(2):
            missing.append(name)
        elif not device and words[-1] not in cell["nets"]:
            missing.append(name)
    return missing
