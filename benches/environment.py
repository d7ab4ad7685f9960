"""What a command bench gets from the sign-off command, the kit cells around its cells, and its CPU time."""
import atexit
import os
import resource
import subprocess
import sys
import re
from pathlib import Path

LIBRARY = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
CIRCUITS = Path(__file__).resolve().parents[1] / "circuits"
# Levels above leaf cells. The sign-off lists only the leaves, so that a drawn leaf's
# extraction takes the place of its schematic, and the benches add the level.
LEVELS = {"vco": ("ring", "ring_bias")}
INCLUDE = re.compile(r"""^\.inc(?:lude)?\s+["']?([^"'\s]+)["']?\s*$""", re.I | re.M)


def defines(text, cell):
    """Whether a netlist text holds the subcircuit cell."""
    return re.search(rf"(?im)^\.subckt\s+{re.escape(cell)}\s", text) is not None


def netlist_text(path):
    """Text of a netlist with the files that it includes put in place of their include lines."""
    path = Path(path)

    def inline(match):
        included = Path(match.group(1))
        if not included.is_absolute():
            included = path.parent / included
        if not included.is_file():
            raise ValueError(f"{path} includes {match.group(1)}, which is not found")
        return netlist_text(included)

    return INCLUDE.sub(inline, path.read_text())


def schematics(cells):
    """Schematics in circuits/ of cells, a level's leaf cells coming before the level itself."""
    leaves = [leaf for cell in cells for leaf in LEVELS.get(cell, (cell,))]
    return [CIRCUITS / f"{name}.spice" for name in leaves + [cell for cell in cells if cell in LEVELS]]


def level_schematics(text):
    """Schematics of the levels whose leaf cells a netlist text holds and whose own subcircuit it lacks."""
    found = []
    for level, leaves in LEVELS.items():
        held = [leaf for leaf in leaves if defines(text, leaf)]
        if not held or defines(text, level):
            continue
        if len(held) != len(leaves):
            missing = [leaf for leaf in leaves if leaf not in held]
            raise ValueError(f"the netlist holds {', '.join(held)} but not {', '.join(missing)}, "
                             f"which the level {level} joins")
        found.append(CIRCUITS / f"{level}.spice")
    return found


def with_levels(netlist, folder):
    """The netlist, or a copy of it in folder with the levels above its leaf cells added."""
    levels = level_schematics(netlist_text(netlist))
    if not levels:
        return Path(netlist)
    path = Path(folder) / "cells_levels.spice"
    path.write_text("\n".join([Path(netlist).read_text().rstrip("\n")] + [level.read_text() for level in levels]))
    return path.resolve()


def kit_cells(cells, header, netlist, folder):
    """Include line for the kit cells that neither the header nor the netlist defines."""
    text = Path(header).read_text() + Path(netlist).read_text()
    if "sky130_fd_sc_hd.spice" in text:
        return ""
    missing = [cell for cell in cells if not re.search(rf"(?im)^\.subckt\s+{cell}\s", text)]
    if not missing:
        return ""
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / LIBRARY
    if not library.is_file():
        raise SystemExit(f"kit library not found: {library}")

    # Copy only the missing cells, so no cell is defined twice
    blocks, keep = [], False
    for line in library.read_text().splitlines():
        words = line.split()
        if words[:1] == [".subckt"] and len(words) > 1:
            keep = words[1] in missing
        if keep:
            blocks.append(line)
        if words[:1] == [".ends"]:
            keep = False
    found = {line.split()[1] for line in blocks if line.startswith(".subckt")}
    if found != set(missing):
        raise SystemExit(f"kit cells not found: {sorted(set(missing) - found)}")
    path = Path(folder) / "kit_cells.spice"
    path.write_text("\n".join(blocks) + "\n")
    return f".include {path}"


def signoff_environment(bench, levels=True):
    """Header, netlist, run folder, corner and supply that the sign-off command sets.

    With levels, the netlist is a copy with the levels above its leaf cells
    added; a bench that includes those itself passes levels=False.
    """
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"{bench} bench: {', '.join(missing)} not set")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(os.environ[name]).is_file():
            raise SystemExit(f"{bench} bench: {name} file not found: {os.environ[name]}")
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    # Add the levels above the listed leaf cells
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    try:
        netlist = with_levels(netlist, folder) if levels else netlist
    except ValueError as error:
        raise SystemExit(f"{bench} bench: {error}") from None
    return (Path(os.environ["SIGNOFF_HEADER"]).resolve(), netlist, folder, os.environ["SIGNOFF_CORNER"],
            float(os.environ["SIGNOFF_VDD"]))


def run_ngspice(deck_path, run_dir, follow):
    """Run a batch deck in run_dir, handing ngspice's output lines and the log file to follow.

    follow(lines, log) reads the run as it goes and returns what it found; a
    ValueError from it names the log, and ngspice is stopped. A non-zero exit
    fails the run.
    """
    log_path = Path(run_dir) / f"{Path(deck_path).stem}.log"
    with log_path.open("w") as log:
        process = subprocess.Popen(["ngspice", "-b", Path(deck_path).name], cwd=run_dir, text=True,
                                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        try:
            found = follow(process.stdout, log)
            status = process.wait()
        except ValueError as error:
            raise ValueError(f"{error}, see {log_path}") from None
        finally:
            if process.poll() is None:
                process.kill()
                process.wait()
    if status != 0:
        raise RuntimeError(f"ngspice exited with {status}, see {log_path}")
    return found, log_path


CPU_FIGURE = "cpu_minutes"
_cpu_reported = []


def cpu_minutes():
    """CPU time of this process and of every child it has waited for (ngspice, vvp, the flow's tools)."""
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total / 60


def _print_cpu_minutes():
    sys.stderr.flush()
    print(f"{CPU_FIGURE} = {cpu_minutes():.3f}", flush=True)


def report_cpu_time():
    """Print the run's CPU time as its last line when the bench ends, whether it passes or fails.

    CI reads it from each run folder's command log for its CPU table; a child
    still running at exit (a failed run's ngspice) is not counted.
    """
    if not _cpu_reported:
        _cpu_reported.append(True)
        atexit.register(_print_cpu_minutes)
