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
