"""Block characterisation for the loop model."""
import re
import subprocess
import sys
from pathlib import Path

BENCHES = str(Path(__file__).resolve().parents[1])
if BENCHES not in sys.path:
    sys.path.append(BENCHES)
import environment  # noqa: E402
import measure  # noqa: E402

BUFFER = "sky130_fd_sc_hd__buf_2"
TIMEOUT_S = 900


def driver(name, source, supply="vbench"):
    """Bench source behind a kit buffer, as the logic or the previous stage drives the pin."""
    return [f"v{name}_source {name}_source 0 {source}",
            f"xbuf_{name} {name}_source 0 0 {supply} {supply} {name} {BUFFER}"]


def heading(title, header, netlist, folder, kit_cells, vdd):
    """Title, corner, cells and supplies common to every characterisation deck."""
    Path(folder).mkdir(parents=True, exist_ok=True)
    return [f"* {title}",
            f".include {header}",
            f".include {netlist}",
            environment.kit_cells(kit_cells, header, netlist, folder),
            ".options method=trap",
            f"vvdd vdd 0 {vdd:g}",
            f"vbench vbench 0 {vdd:g}"]


ERROR = re.compile(r"\s*Error")


def simulate(folder, name, lines, timeout=TIMEOUT_S, failure=ERROR):
    """Run one deck in batch mode and return its output, raising on any failure.

    A line of the output that failure matches from its start is a failure, and
    so is every abort message that the shared run check knows.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.spice"
    deck.write_text("\n".join(lines) + "\n")
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                                text=True, timeout=timeout)
    except FileNotFoundError:
        raise RuntimeError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise RuntimeError(f"{deck} ran past {timeout} s") from None
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(output)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice exited with {result.returncode} on {deck}, see {name}.log")
    errors = [line.strip() for line in output.splitlines() if failure.match(line)]
    errors += measure.run_failures(output)
    if errors:
        raise RuntimeError(f"ngspice reported '{errors[0]}' on {deck}, see {name}.log")
    return output


def read_run(path, stop, what):
    """Columns of a transient's wrdata file, which must reach the run's stop time."""
    data = measure.read_wrdata(path, single_scale=True)
    measure.check_run_end(data[:, 0], stop, what, tolerance=1e-6 * stop)
    return data
