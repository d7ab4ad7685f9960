"""What the benches take from the sign-off command and the PDK."""
import pytest

import environment

NAMES = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD")


def set_environment(monkeypatch, tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text(".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\n.ends\n")
    values = {"SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": netlist, "SIGNOFF_DIR": tmp_path / "run",
              "SIGNOFF_CORNER": "ss", "SIGNOFF_VDD": "1.71"}
    for name, value in values.items():
        monkeypatch.setenv(name, str(value))
    return header, netlist


def test_environment_is_read(monkeypatch, tmp_path):
    header, netlist = set_environment(monkeypatch, tmp_path)
    found = environment.signoff_environment("test")
    assert found == (header, netlist, tmp_path / "run", "ss", 1.71)
    assert (tmp_path / "run").is_dir()


@pytest.mark.parametrize("name", NAMES)
def test_missing_variable_fails(monkeypatch, tmp_path, name):
    set_environment(monkeypatch, tmp_path)
    monkeypatch.delenv(name)
    with pytest.raises(SystemExit, match=name):
        environment.signoff_environment("test")


def test_missing_header_file_fails(monkeypatch, tmp_path):
    header, _ = set_environment(monkeypatch, tmp_path)
    header.unlink()
    with pytest.raises(SystemExit, match="not found"):
        environment.signoff_environment("test")


def test_kit_cells_copies_only_what_is_missing(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text(".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\n.ends\n")
    line = environment.kit_cells(["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__buf_2"],
                                 header, netlist, tmp_path)
    copied = (tmp_path / "kit_cells.spice").read_text()
    assert line == f".include {tmp_path / 'kit_cells.spice'}"
    assert ".subckt sky130_fd_sc_hd__buf_2 " in copied
    assert "sky130_fd_sc_hd__inv_1 " not in copied


def test_kit_cells_fails_on_an_unknown_cell(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    with pytest.raises(SystemExit, match="not found"):
        environment.kit_cells(["sky130_fd_sc_hd__nocell_1"], header, netlist, tmp_path)


# Levels above the listed leaf cells

def leaf_text():
    return "\n".join((environment.CIRCUITS / f"{name}.spice").read_text() for name in ("ring", "ring_bias"))


def test_vco_level_is_added_to_its_leaf_cells(monkeypatch, tmp_path):
    print("signoff_environment: ring and ring_bias get the vco level")
    _, netlist = set_environment(monkeypatch, tmp_path)
    netlist.write_text(leaf_text())
    _, found, folder, _, _ = environment.signoff_environment("test")
    assert found == folder / "cells_levels.spice"
    text = found.read_text()
    assert text.startswith(leaf_text().rstrip("\n"))
    assert text.rstrip("\n").endswith((environment.CIRCUITS / "vco.spice").read_text().rstrip("\n"))
    assert environment.level_schematics(text) == []


def test_netlist_with_its_level_is_left_alone(monkeypatch, tmp_path):
    _, netlist = set_environment(monkeypatch, tmp_path)
    netlist.write_text(leaf_text() + (environment.CIRCUITS / "vco.spice").read_text())
    assert environment.signoff_environment("test")[1] == netlist


def test_one_leaf_without_the_other_fails(monkeypatch, tmp_path):
    _, netlist = set_environment(monkeypatch, tmp_path)
    netlist.write_text((environment.CIRCUITS / "ring.spice").read_text())
    with pytest.raises(SystemExit, match="not ring_bias"):
        environment.signoff_environment("test")


def test_included_leaf_cells_are_seen(tmp_path):
    (tmp_path / "extracted").mkdir()
    (tmp_path / "extracted" / "ring.spice").write_text(".subckt ring a vss\n.ends ring\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text('* cells\n.include "extracted/ring.spice"\n'
                       + (environment.CIRCUITS / "ring_bias.spice").read_text())
    assert environment.level_schematics(environment.netlist_text(netlist)) == [environment.CIRCUITS / "vco.spice"]
    path = environment.with_levels(netlist, tmp_path)
    assert path.read_text().startswith(netlist.read_text().rstrip("\n"))
    netlist.write_text(".include absent.spice\n")
    with pytest.raises(ValueError, match="not found"):
        environment.netlist_text(netlist)


def test_schematics_put_the_leaves_before_their_level():
    names = [path.name for path in environment.schematics(["bias", "vco", "clock_mux"])]
    assert names == ["bias.spice", "ring.spice", "ring_bias.spice", "clock_mux.spice", "vco.spice"]
    assert all(path.is_file() for path in environment.schematics(["vco"]))
