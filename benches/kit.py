"""Kit standard cells that a bench uses around the cells under test."""
import os
import re
from pathlib import Path

LIBRARY = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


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
