# Tests of the tuning-curve reader and plot

import pytest

import plot_tuning
from model.parameters import Ring


# Synthetic logs

def log_text(corner="tt", codes=range(32), window=(0.45, 1.35)):
    """Bench stderr with low-end lines going up and both-end lines going down."""
    lines = [f"vco {corner}: code {code:2d}  {1.2 - 0.02 * code:.4f} GHz at {window[0]:.2f} V"
             for code in range(32)]
    lines += [f"vco {corner}: code {code:2d}  {1.2 - 0.02 * code:.4f} GHz at {window[0]:.2f} V, "
              f"{1.5 - 0.02 * code:.4f} GHz at {window[1]:.2f} V" for code in reversed(codes)]
    lines += ["vco tt: code 16  0.9000 GHz at 0.80 V", "f_low_ghz = 0.58"]
    return "\n".join(lines) + "\n"


def run_folder(root, corner="tt", text=None, extracted=False):
    folder = root / f"sim-vco-{corner}"
    log = folder / "spec" / "vco" / corner / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text(log_text(corner) if text is None else text)
    ring = "* ring, extracted by Magic\n" if extracted else "* ring\n"
    (log.parent / "cells.spice").write_text(ring + ".subckt ring clk vdd vss\n.ends ring\n")
    return folder


# Parsing

def test_parse_known_answer():
    print("plot_tuning: parse a synthetic log")
    corner, points = plot_tuning.parse_log(log_text())
    assert corner == "tt"
    assert len(points) == 64
    assert points[0] == [0, 0.45, pytest.approx(1.2e9)]
    assert points[1] == [0, 1.35, pytest.approx(1.5e9)]
    assert points[-2] == [31, 0.45, pytest.approx(0.58e9)]
    assert points[-1] == [31, 1.35, pytest.approx(0.88e9)]


def test_parse_missing_code_fails():
    with pytest.raises(ValueError, match="codes"):
        plot_tuning.parse_log(log_text(codes=range(31)))


def test_parse_garbled_line_fails():
    text = log_text().replace("0.9800 GHz at 0.45 V, 1.2800 GHz", "0.9800 GHz at 0.45 V, 1.28x0 GHz")
    with pytest.raises(ValueError, match="cannot parse"):
        plot_tuning.parse_log(text)


def test_parse_duplicate_code_fails():
    text = log_text() + "vco tt: code  3  1.1400 GHz at 0.45 V, 1.4400 GHz at 1.35 V\n"
    with pytest.raises(ValueError, match="twice"):
        plot_tuning.parse_log(text)


def test_parse_mixed_corners_fail():
    text = log_text().replace("vco tt: code  5", "vco ss: code  5")
    with pytest.raises(ValueError, match="corners"):
        plot_tuning.parse_log(text)


def test_parse_empty_log_fails():
    with pytest.raises(ValueError):
        plot_tuning.parse_log("")


# Run folders, tables and plot

def test_read_runs_by_corner(tmp_path):
    print("plot_tuning: read two run folders")
    runs = plot_tuning.read_runs([run_folder(tmp_path, "ss"), run_folder(tmp_path, "ff")])
    assert sorted(runs) == ["ff", "ss"]


def test_read_runs_missing_folder_or_log_fails(tmp_path):
    with pytest.raises(ValueError, match="no such"):
        plot_tuning.read_runs([tmp_path / "absent"])
    (tmp_path / "empty").mkdir()
    with pytest.raises(ValueError, match="no vco bench log"):
        plot_tuning.read_runs([tmp_path / "empty"])


def test_read_runs_same_corner_twice_fails(tmp_path):
    first = run_folder(tmp_path / "a", "tt")
    second = run_folder(tmp_path / "b", "tt")
    with pytest.raises(ValueError, match="second run"):
        plot_tuning.read_runs([first, second])


def test_table_reads_back_as_ring(tmp_path):
    print("plot_tuning: table round trip")
    folder = run_folder(tmp_path, "tt")
    corner, points = plot_tuning.parse_log(log_text())
    path = tmp_path / "ring.csv"
    plot_tuning.write_table(path, corner, folder, points)
    assert path.read_text().startswith("# ")
    assert "from the schematic" in path.read_text()
    ring = Ring.from_csv(path)
    assert ring.codes == list(range(32))
    assert ring.frequency(4, 0.45) == pytest.approx(1.12e9)
    assert ring.frequency(4, 1.35) == pytest.approx(1.42e9)


def test_main_draws_png_and_fails_on_garbled_run(tmp_path):
    print("plot_tuning: draw three corners")
    folders = [str(run_folder(tmp_path, corner)) for corner in ("ss", "tt", "ff")]
    output = tmp_path / "tuning.png"
    plot_tuning.main([*folders, "-o", str(output), "--tables", str(tmp_path)])
    assert output.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert (tmp_path / "ring_slow.csv").is_file() and (tmp_path / "ring_fast.csv").is_file()
    bad = run_folder(tmp_path / "bad", "tt", text="vco tt: code  0  1.1 GHz at 0.45 V, nan GHz at 1.35 V\n")
    with pytest.raises(ValueError):
        plot_tuning.main([str(bad), "-o", str(tmp_path / "bad.png")])


def test_table_names_the_extracted_ring(tmp_path):
    print("plot_tuning: a run on the extracted ring says so in the table")
    folder = run_folder(tmp_path, "ss", extracted=True)
    corner, points = plot_tuning.parse_log(log_text("ss"))
    path = tmp_path / "ring.csv"
    plot_tuning.write_table(path, corner, folder, points)
    assert "from the ring extracted by Magic" in path.read_text().splitlines()[0]


def test_table_without_cells_fails(tmp_path):
    folder = run_folder(tmp_path, "tt")
    (folder / "spec" / "vco" / "tt" / "cells.spice").unlink()
    corner, points = plot_tuning.parse_log(log_text())
    with pytest.raises(ValueError, match="cells.spice"):
        plot_tuning.write_table(tmp_path / "ring.csv", corner, folder, points)
