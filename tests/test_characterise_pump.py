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
