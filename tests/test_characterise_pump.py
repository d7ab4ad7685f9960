# Tests of the pump characterisation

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
