# Tests of the pump characterisation

import numpy as np
import pytest

from characterise import pump

UP = [70e-6, 61e-6, 53e-6, 44e-6]
DOWN = [71e-6, 62e-6, 52e-6, 45e-6]


def output(up=UP, down=DOWN):
    lines = ["Circuit: * Pump currents"]
    for code in range(4):
        lines.append(f"pump trim {code} up {up[code]:.6e}")
        lines.append(f"pump trim {code} down {-down[code]:.6e}")
    return "\n".join(lines)


def test_currents_known_answer():
    print("pump: up, down and mean at each trim code")
    result = pump.currents(pump.parse(output()))
    assert result["up_a"] == pytest.approx(UP)
    assert result["down_a"] == pytest.approx(DOWN)
    assert result["icp_a"] == pytest.approx([(u + d) / 2 for u, d in zip(UP, DOWN)])


def test_swapped_direction_fails():
    text = output().replace("up 7.0", "up -7.0")
    with pytest.raises(ValueError, match="swapped"):
        pump.currents(pump.parse(text))


def test_trim_must_lower_the_current():
    with pytest.raises(ValueError, match="fall"):
        pump.currents(pump.parse(output(up=list(reversed(UP)))))


def test_missing_state_fails():
    text = "\n".join(output().splitlines()[:-1])
    with pytest.raises(ValueError, match="missing"):
        pump.parse(text)


def test_garbled_line_fails():
    with pytest.raises(ValueError):
        pump.parse(output().replace("pump trim 2 up 5.300000e-05", "pump trim 2 up nan"))
    with pytest.raises(ValueError, match="cannot read"):
        pump.parse(output() + "\npump trim 4 sideways 1")


# Currents over vctrl and the window

def sweep(departure_low, departure_high):
    """Currents flat at mid-rail, falling linearly to the given departures at 0.2 and 1.6 V."""
    voltages = np.linspace(0.2, 1.6, 141)
    shape = np.where(voltages < 0.9, departure_low * (0.9 - voltages) / 0.7,
                     departure_high * (voltages - 0.9) / 0.7)
    up = np.outer(1 - shape, UP)
    down = np.outer(np.ones_like(voltages), DOWN)
    return voltages, up, down


def test_window_where_every_current_stays_within_five_percent():
    print("window: edges where the largest departure reaches 5 %")
    voltages, up, down = sweep(0.10, 0.20)
    low, high = pump.window(voltages, up, down, UP, DOWN, 0.9)
    assert low == pytest.approx(0.9 - 0.7 * 0.05 / 0.10, abs=1e-9)
    assert high == pytest.approx(0.9 + 0.7 * 0.05 / 0.20, abs=1e-9)


def test_window_takes_the_worst_direction():
    voltages, up, down = sweep(0.0, 0.0)
    down = down * np.where(voltages < 0.9, 1 - 0.2 * (0.9 - voltages) / 0.7, 1.0)[:, None]
    down[:, 3] = DOWN[3]
    low, _ = pump.window(voltages, up, np.where(voltages[:, None] > 1.5, down * 0.9, down),
                         UP, DOWN, 0.9)
    assert low == pytest.approx(0.9 - 0.7 * 0.05 / 0.2, abs=1e-9)


def test_window_edge_beyond_the_sweep_fails():
    voltages, up, down = sweep(0.02, 0.20)
    with pytest.raises(ValueError, match="sweep's end"):
        pump.window(voltages, up, down, UP, DOWN, 0.9)


def test_window_off_at_mid_rail_fails():
    voltages, up, down = sweep(0.1, 0.1)
    with pytest.raises(ValueError, match="mid-rail"):
        pump.window(voltages, up * 0.9, down, UP, DOWN, 0.9)


def test_points_at_lock_voltages():
    lines = []
    for index in range(2):
        for code in range(4):
            lines.append(f"pump at {index} trim {code} up {UP[code] * (1 + index):.6e}")
            lines.append(f"pump at {index} trim {code} down {-DOWN[code]:.6e}")
    found = pump.parse_points("\n".join(lines), 2)
    assert found[(1, 2, "up")] == pytest.approx(2 * UP[2])
    assert found[(0, 3, "down")] == pytest.approx(-DOWN[3])
    with pytest.raises(ValueError, match="missing"):
        pump.parse_points("\n".join(lines[:-1]), 2)
    with pytest.raises(ValueError, match="cannot read"):
        pump.parse_points("pump at x trim 0 up 1", 1)


# Fallback packet trains

def test_fll_deck_holds_the_main_pump_and_runs_every_voltage(tmp_path):
    print("fll deck: main pump held, both trains at each voltage, instance ports as the cell's")
    import re
    from pathlib import Path
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n.include sky130_fd_sc_hd.spice\n")
    netlist.write_text("* cells\n")
    text = "\n".join(pump.fll_deck(header, netlist, tmp_path, 1.8, [0.28, 0.9, 1.48]))
    for pin, level in (("hold", "1.8"), ("up_b", "1.8"), ("down_b", "1.8"), ("up", "0"),
                       ("down", "0"), ("preset", "0")):
        assert re.search(rf"(?m)^v{pin}_source {pin}_source 0 dc {level}$", text), pin
    assert len(re.findall(r"(?m)^tran ", text)) == 3
    assert re.findall(r"(?m)^alter vvctrl dc = (\S+)$", text) == ["0.280000", "0.900000", "1.480000"]
    assert text.index("option method=gear") < text.index("tran ")
    cell = (Path(pump.__file__).resolve().parents[2] / "circuits" / "charge_pump.spice").read_text()
    ports = re.search(r"(?m)^\.subckt\s+charge_pump\s+(.*)$", cell).group(1).split()
    nodes = re.search(r"(?m)^xcp\s+(.*)$", text).group(1).split()
    assert nodes[-1] == "charge_pump" and len(nodes) - 1 == len(ports)
    assert nodes[ports.index("fll_up")] == "fll_up" and nodes[ports.index("fll_down")] == "fll_down"


def test_packet_source_is_low_at_the_operating_point():
    source = pump.packet_source("down", 1.8)
    assert source.startswith("dc 0 pwl(0 0 ")
    values = [float(word) for word in source[len("dc 0 pwl("):-1].split()]
    times, levels = values[0::2], values[1::2]
    assert all(later >= earlier for earlier, later in zip(times, times[1:]))
    assert levels.count(1.8) == 2 * pump.PACKETS
    assert times[levels.index(1.8) - 1] == pytest.approx(pump.train_start("down"))


def test_measure_fll_gives_the_charge_over_the_on_time(tmp_path, monkeypatch):
    print("measure_fll: 42 fC a packet reads as 4.2 uA, the idle current taken off")
    idle = 2e-9
    lines = []
    for index, (up, down) in enumerate([(42e-15, -40e-15), (41e-15, -42e-15)]):
        for direction, charge in (("up", up), ("down", down)):
            start, stop = pump.train_window(direction)
            lines.append(f"fll at{index} {direction} "
                         f"{charge * pump.PACKETS + idle * (stop - start):.8e} {idle:.6e}")
    (tmp_path / "h").write_text("* header\n.include sky130_fd_sc_hd.spice\n")
    (tmp_path / "n").write_text("* cells\n")
    monkeypatch.setattr(pump, "simulate", lambda *args, **kwargs: "\n".join(lines))
    result = pump.measure_fll(tmp_path / "h", tmp_path / "n", tmp_path, "tt", 1.8, [1.2, 0.4],
                              log=lambda text: None)
    assert result["vctrl_v"] == [0.4, 1.2]
    assert result["up_a"] == pytest.approx([4.2e-6, 4.1e-6], rel=1e-6)
    assert result["down_a"] == pytest.approx([4.0e-6, 4.2e-6], rel=1e-6)
    monkeypatch.setattr(pump, "simulate", lambda *args, **kwargs: "\n".join(lines[:-1]))
    with pytest.raises(ValueError, match="missing"):
        pump.measure_fll(tmp_path / "h", tmp_path / "n", tmp_path, "tt", 1.8, [1.2, 0.4],
                         log=lambda text: None)
