# Tests of the loop model and the trim table

import json
import math
from pathlib import Path

import numpy as np
import pytest
from scipy import signal

from model import loop, trim_table
from model.parameters import CornerParameters, read_trim_table

CASES = Path(__file__).resolve().parent / "cases"
F_REF = 100e6

# Hand-chosen loop: R = 10 kohm, C1 = 20 pF, C2 = 0.5 pF, Kvco = 200 MHz/V, N = 10
R = 10e3
C1 = 20e-12
C2 = 0.5e-12
KVCO = 200e6
N = 10
DIVIDER_DELAY = 0.5e-9


# Parameter helpers

FAST = (1.45e9, 1.55e9)
SLOW = (0.45e9, 0.55e9)


def ring_points(bands, fill=True):
    """Two-point ring, band: (f at 0.4 V, f at 1.4 V).

    With fill, every other code runs too fast below the lowest given code and too
    slow above it, so the search lands on a given band and no other code locks.
    """
    if fill:
        bands = {code: bands.get(code, FAST if code < min(bands) else SLOW)
                 for code in range(32)}
    rows = []
    for band, (low, high) in bands.items():
        rows += [[band, 0.4, low], [band, 1.4, high]]
    return rows


def flat_pump(icp_a, up_scale=1.0, down_scale=1.0):
    """Pump table with the same currents from 0 to 1.8 V."""
    return {"vctrl_v": [0.0, 1.8],
            "up_a": [[value * up_scale for value in icp_a]] * 2,
            "down_a": [[value * down_scale for value in icp_a]] * 2}


def corner(icp=100e-6, ring=None, fill=True, **changes):
    """Test corner with the hand-chosen loop and a ring of {band: (f at 0.4 V, f at 1.4 V)}."""
    values = dict(corner="test", vdd=1.8, temp=27.0, window_v=(0.45, 1.35),
                  ring=ring_points(ring or {0: (0.9e9, 1.1e9)}, fill),
                  icp_a=[icp, icp * 0.875, icp * 0.75, icp * 0.625],
                  r_ohm=R, c1_f=C1, c2_f=C2, pfd_reset_s=300e-12,
                  divider_delay_s=DIVIDER_DELAY, trim_table=[0] * 32, f_ref=F_REF)
    values.update(changes)
    if "pump" not in changes:
        values["pump"] = flat_pump(values["icp_a"]) if len(values["icp_a"]) == 4 else {}
    return CornerParameters(**values)


def case(name):
    return CornerParameters.from_json(CASES / f"model_{name}.json")


# Known answers
#
# The continuous loop is G(s) = Icp Kvco (1 + s tz) / (N Ct s^2 (1 + s tp)), with
# Ct = C1 + C2, tz = R C1, tp = R C1 C2 / Ct = tz / b and b = 1 + C1/C2. Its phase,
# -180 + atan(w tz) - atan(w tp), peaks at w0 = 1/sqrt(tz tp), where
# |1 + j w0 tz| / |1 + j w0 tp| = sqrt(b), so Icp = N Ct w0^2 / (Kvco sqrt(b)) puts
# the crossover there. Far below f_ref the discrete loop is that loop with the
# divider's delay and no hold, because the pump's charge lands at the edge.

def nominal_icp():
    ct = C1 + C2
    tz, tp = R * C1, R * C1 * C2 / ct
    b = 1 + C1 / C2
    return N * ct / (tz * tp) / (KVCO * math.sqrt(b))


def continuous(icp, frequency, delay=DIVIDER_DELAY):
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    ct = C1 + C2
    tz, tp = R * C1, R * C1 * C2 / ct
    return icp * KVCO * (1 + s * tz) / (N * ct * s ** 2 * (1 + s * tp)) * np.exp(-s * delay)


def cubic_crossover(icp):
    """Root of tp^2 x^3 + x^2 - K^2 tz^2 x - K^2 = 0 in x = w^2, from |G| = 1."""
    ct = C1 + C2
    tz, tp = R * C1, R * C1 * C2 / ct
    k = icp * KVCO / (N * ct)
    roots = np.roots([tp ** 2, 1.0, -(k * tz) ** 2, -k ** 2])
    x = max(root.real for root in roots if abs(root.imag) < 1e-9 * abs(root) and root.real > 0)
    return math.sqrt(x) / (2 * math.pi)


def test_discrete_gain_is_continuous_far_below_the_reference():
    icp = nominal_icp()
    params = corner(icp)
    frequency = np.array([1e3, 1e4, 3e4])
    ratio = loop.open_loop(params, 0, N, 0.9, frequency) / continuous(icp, frequency)
    print(f"discrete over continuous gain: {ratio}")
    np.testing.assert_allclose(ratio, 1.0, atol=2e-5)


def test_margin_at_low_crossover_is_the_continuous_one():
    icp = 0.01 * nominal_icp()
    crossover, phase_margin = loop.margin(corner(icp), 0, N, 0.9)
    expected = cubic_crossover(icp)
    phase = 180 + math.degrees(np.angle(continuous(icp, expected)))
    print(f"crossover {crossover / 1e3:.2f} kHz against {expected / 1e3:.2f} kHz, "
          f"margin {phase_margin:.2f} against {phase:.2f} deg")
    assert crossover == pytest.approx(expected, rel=1e-3)
    assert phase_margin == pytest.approx(phase, abs=0.1)


def test_open_loop_phase_matches_margin():
    params = corner(nominal_icp())
    crossover, phase_margin = loop.margin(params, 0, N, 0.9)
    gain = loop.open_loop(params, 0, N, 0.9, crossover)
    assert abs(gain) == pytest.approx(1.0, rel=1e-9)
    assert np.degrees(np.angle(gain)) == pytest.approx(phase_margin - 180.0, abs=1e-6)


def test_hold_free_sampling_leaves_more_margin_than_half_a_period():
    # At a crossover of a twentieth of f_ref the continuous loop with half a period's
    # delay loses several degrees that the charge at the edge does not
    params = corner(nominal_icp())
    crossover, phase_margin = loop.margin(params, 0, N, 0.9)
    held = 180 + math.degrees(np.angle(continuous(nominal_icp(), crossover,
                                                   0.5 / F_REF + DIVIDER_DELAY)))
    print(f"discrete {phase_margin:.2f} deg, half-period hold {held:.2f} deg")
    assert 4e6 < crossover < 6e6
    assert phase_margin > held + 3


def test_double_pump_current_moves_crossover():
    icp = nominal_icp()
    crossover, _ = loop.margin(corner(icp), 0, N, 0.9)
    doubled, _ = loop.margin(corner(2 * icp), 0, N, 0.9)
    print(f"crossover {crossover / 1e6:.3f} MHz, doubled pump {doubled / 1e6:.3f} MHz")
    assert abs(loop.open_loop(corner(icp), 0, N, 0.9, doubled)) == pytest.approx(0.5, rel=1e-9)
    assert 1.6 < doubled / crossover < 2.0


def test_ratio_divides_gain():
    params = corner(nominal_icp())
    ten = loop.open_loop(params, 0, 10, 0.9, 1e6)
    eight = loop.open_loop(params, 0, 8, 0.9, 1e6)
    assert eight / ten == pytest.approx(10 / 8, rel=1e-12)


def test_trim_code_sets_pump_current():
    icp = nominal_icp()
    full = loop.margin(corner(icp), 0, N, 0.9)[0]
    trimmed = loop.margin(corner(icp, trim_table=[3] * 32), 0, N, 0.9)[0]
    assert trimmed == pytest.approx(loop.margin(corner(0.625 * icp), 0, N, 0.9)[0], rel=1e-9)
    assert trimmed < full


def test_pump_current_read_at_the_lock_voltage():
    # The up current falls by a fifth from 0.9 to 1.8 V and the down current is flat
    icp = nominal_icp()
    table = [icp, icp * 0.875, icp * 0.75, icp * 0.625]
    pump = {"vctrl_v": [0.0, 0.9, 1.8], "up_a": [table, table, [0.8 * x for x in table]],
            "down_a": [table] * 3}
    params = corner(icp, pump=pump)
    assert loop.pump_directions(params, 0, 1.35) == pytest.approx((0.9 * icp, icp), rel=1e-12)
    assert loop.pump_current(params, 0, 1.35) == pytest.approx(0.95 * icp, rel=1e-12)
    with pytest.raises(ValueError, match="not at 1.9"):
        loop.pump_directions(params, 0, 1.9)
    with pytest.raises(ValueError, match="no pump currents"):
        loop.pump_current(corner(icp, pump={}), 0, 0.9)


def test_worst_margin_takes_the_weaker_direction():
    # With the crossover below the margin's peak, the weaker current has less margin
    icp = 0.3 * nominal_icp()
    table = [icp, icp * 0.875, icp * 0.75, icp * 0.625]
    for up_scale, down_scale, direction in ((1.0, 0.8, "down"), (0.8, 1.0, "up")):
        params = corner(icp, ring={0: (0.9e9, 1.1e9), 20: (0.7e9, 0.9e9)},
                        pump=flat_pump(table, up_scale, down_scale))
        worst = loop.worst_margin(params)
        expected = min(loop.margin(params, band, ratio, vlock, 0.8 * icp)[1]
                       for ratio in (10, 8) for band, vlock in loop.lockable_bands(params, ratio))
        assert worst["direction"] == direction
        assert worst["phase_margin_deg"] == pytest.approx(expected, abs=1e-9)


# Bands

THREE_BANDS = {0: (1.05e9, 1.25e9), 1: (0.95e9, 1.15e9), 2: (0.85e9, 1.05e9), 3: (0.7e9, 0.9e9)}


def test_lockable_bands_and_voltages():
    params = corner(ring=THREE_BANDS)
    bands = dict(loop.lockable_bands(params, 10))
    print(f"lockable at 1.0 GHz: {bands}")
    assert sorted(bands) == [1, 2]
    assert bands[1] == pytest.approx(0.65, abs=1e-12)
    assert bands[2] == pytest.approx(1.15, abs=1e-12)
    assert [band for band, _ in loop.lockable_bands(params, 8)] == [3]


def test_lockable_bands_need_window_not_ring_range():
    # Band 0 reaches 1.0 GHz at 0.4 V, outside the 0.45 V window edge
    params = corner(ring={0: (1.0e9, 1.2e9)}, fill=False)
    assert loop.lockable_bands(params, 10) == []
    assert loop.lockable_bands(corner(ring={0: (1.0e9, 1.2e9)}, fill=False,
                                      window_v=(0.4, 1.35)), 10) == [(0, 0.4)]


def ladder(step, fastest=1.5e9):
    """32 bands at vdd/2 falling by a factor per code, two points each."""
    frequency = fastest / step ** np.arange(32)
    return {code: (f * 0.8, f * 1.2) for code, f in enumerate(frequency)}


def at_mid(params, code):
    return params.ring.frequency(code, params.vdd / 2)


def test_search_keeps_band_still_too_fast_then_neighbour():
    params = corner(ring=ladder(1.04))
    code = loop.search_band(params, 10)
    print(f"search picks {code}: {at_mid(params, code) / 1e9:.4f} GHz at vdd/2")
    faster = [c for c in range(32) if at_mid(params, c) > 1e9]
    c = max(faster)
    expected = c if abs(at_mid(params, c) - 1e9) <= abs(at_mid(params, c + 1) - 1e9) else c + 1
    assert code == expected


@pytest.mark.parametrize("f8, f9, expected", [(1.006e9, 0.995e9, 9), (1.003e9, 0.990e9, 8)])
def test_search_neighbour_rule_both_ways(f8, f9, expected):
    # Code 8 runs above the target and code 9 below it, each nearer in one case
    mid = {code: 1.2e9 - 0.02e9 * code for code in range(8)}
    mid.update({8: f8, 9: f9})
    mid.update({code: f9 - 0.02e9 * (code - 9) for code in range(10, 32)})
    ring = {code: (f * 0.8, f * 1.2) for code, f in mid.items()}
    assert loop.search_band(corner(ring=ring), 10) == expected


def test_search_on_test_cases():
    expected = {"tt": (9, 0.947, 264e6), "ss": (1, 0.941, 157e6), "ff": (17, 0.929, 373e6)}
    for name, (band, vlock, kvco) in expected.items():
        params = case(name)
        found, voltage = loop.searched_lock(params, 10)
        print(f"{name}: band {found} at {voltage:.3f} V")
        assert found == band
        assert voltage == pytest.approx(vlock, abs=2e-3)
        assert loop.ring_gain(params, found, voltage) == pytest.approx(kvco, rel=2e-3)


def test_search_fails_on_missing_band():
    params = corner(ring={9: (0.9e9, 1.1e9), 10: (0.85e9, 1.05e9)}, fill=False)
    with pytest.raises(KeyError, match="band 16"):
        loop.search_band(params, 10)


# Worst margin

def span(center, steep):
    """Band through center at 0.9 V, 300 MHz/V steep or 100 MHz/V flat."""
    half = (0.15 if steep else 0.05) * 1e9
    return (center - half, center + half)


def margins_of(params):
    return {(band, ratio): loop.margin(params, band, ratio, vlock)[1]
            for ratio in (10, 8) for band, vlock in loop.lockable_bands(params, ratio)}


@pytest.mark.parametrize("steep, flat", [(2, 5), (5, 2)])
def test_worst_margin_either_order(steep, flat):
    ring = {steep: span(1e9, True), flat: span(1e9, False), 20: span(0.8e9, False)}
    params = corner(3 * nominal_icp(), ring=ring)
    worst = loop.worst_margin(params)
    margins = margins_of(params)
    print(f"steep band {steep}: worst {worst}, margins {margins}")
    assert sorted(margins) == sorted([(steep, 10), (flat, 10), (20, 8)])
    assert min(margins, key=margins.get) == (steep, 10)
    assert margins[(steep, 10)] < margins[(flat, 10)] - 1
    assert (worst["band"], worst["ratio"]) == (steep, 10)
    assert worst["phase_margin_deg"] == pytest.approx(margins[(steep, 10)], abs=1e-9)


@pytest.mark.parametrize("steep_ratio", [10, 8])
def test_worst_margin_either_ratio(steep_ratio):
    ring = {0: span(1e9, steep_ratio == 10), 20: span(0.8e9, steep_ratio == 8)}
    params = corner(3 * nominal_icp(), ring=ring)
    worst = loop.worst_margin(params)
    margins = margins_of(params)
    expected = (0, 10) if steep_ratio == 10 else (20, 8)
    assert sorted(margins) == [(0, 10), (20, 8)]
    assert margins[expected] == min(margins.values())
    assert (worst["band"], worst["ratio"]) == expected


def test_worst_margin_bandwidth_on_searched_band():
    params = case("tt")
    worst = loop.worst_margin(params)
    band, vlock = loop.searched_lock(params, 10)
    assert worst["bandwidth_mhz"] == pytest.approx(loop.margin(params, band, 10, vlock)[0] / 1e6)
    assert 4.0 < worst["bandwidth_mhz"] < 6.0


def test_worst_margin_fails_without_lockable_band():
    with pytest.raises(ValueError, match="no measured band"):
        loop.worst_margin(corner(ring={0: (1.2e9, 1.4e9)}, fill=False))


# Step response

def test_step_response_first_two_edges():
    # Edge 0 sees fb early by the step and puts Q = -Icp step on C2. The vctrl deviation
    # is then Q/Ct + Q (1/C2 - 1/Ct) exp(-t/tp), and the fb edge shift read one divider
    # delay before edge 1 is -Kvco/(N f_ref) times its integral up to T - delay.
    icp = nominal_icp()
    step = 100e-12
    params = corner(icp)
    errors = loop.step_response(params, 0, N, 0.9, step, [0, 10e-9, 20e-9])
    ct, tp = C1 + C2, R * C1 * C2 / (C1 + C2)
    span = 1 / F_REF - DIVIDER_DELAY
    charge = -icp * step
    area = charge * span / ct + charge * (1 / C2 - 1 / ct) * tp * (1 - math.exp(-span / tp))
    assert errors[0] == pytest.approx(-step, rel=1e-12)
    assert errors[1] == pytest.approx(-step - KVCO / (N * F_REF) * area, rel=1e-9)
    assert -step < errors[1] < 0


def test_step_response_sign_scale_and_settling():
    icp = nominal_icp()
    params = corner(icp)
    times = np.arange(0, 400) * 10e-9
    late = loop.step_response(params, 0, N, 0.9, 200e-12, times)
    early = loop.step_response(params, 0, N, 0.9, -100e-12, times)
    np.testing.assert_allclose(late, -2 * early, rtol=1e-12, atol=1e-24)
    assert late[0] < 0
    assert abs(late[-1]) < 1e-3 * 200e-12
    assert loop.step_response(params, 0, N, 0.9, 1e-12, [-20e-9])[0] == 0


def response_from_gain(params, band, ratio, vlock, step, edges, radius=1.01):
    """Error at each edge after a reference step, from G(z) alone.

    E(z) = -step z / ((z - 1) (1 + G(z))), and e_k = radius^k times the inverse
    DFT of E on the circle |z| = radius, whose aliases fall as radius^-points.
    """
    points = 8192
    z = radius * np.exp(2j * np.pi * np.arange(points) / points)
    error = -step * z / ((z - 1) * (1 + loop.gain_at(params, band, ratio, vlock, z)))
    return (np.fft.ifft(error) * radius ** np.arange(points)).real[:edges]


def test_step_response_is_the_loop_gain_of_the_margin():
    # The compare bench holds step_response to the transistors, and margin, crossover
    # and the noise transfers read the same G(z)
    params = case("tt")
    band, vlock = loop.searched_lock(params, 10)
    edges = 60
    step = 1.2e-9
    stepped = loop.step_response(params, band, 10, vlock, step, np.arange(edges) / F_REF)
    from_gain = response_from_gain(params, band, 10, vlock, step, edges)
    difference = np.max(np.abs(stepped - from_gain)) / step
    print(f"tt band {band}: step_response against G(z) differs by {difference:.2e} of the step")
    assert from_gain[0] == pytest.approx(-step, rel=1e-9)
    assert difference < 1e-9


@pytest.mark.parametrize("scale, tolerance", [(0.01, 0.015), (0.1, 0.035)])
def test_step_response_agrees_with_continuous_time(scale, tolerance):
    # The continuous loop with a first-order Pade delay, sampled at the edges, agrees
    # with the discrete one while the crossover is well below f_ref. At the full pump
    # current (5.1 MHz) the two part by over 20 % of the step in the first cycles.
    icp = nominal_icp() * scale
    params = corner(icp)
    ct, tz, tp = C1 + C2, R * C1, R * C1 * C2 / (C1 + C2)
    delay = 0.5 / F_REF + DIVIDER_DELAY
    k = icp * KVCO / (N * ct)
    forward = np.polymul([k * tz, k], [-delay / 2, 1])
    plant = np.polymul([tp, 1, 0, 0], [delay / 2, 1])
    rejection = signal.lti(plant, np.polyadd(plant, forward))
    times = np.arange(0, int(60 / scale ** 0.5)) * 10e-9
    _, continuous = signal.step(rejection, T=times)
    discrete = loop.step_response(params, 0, N, 0.9, 1e-9, times)
    difference = np.max(np.abs(discrete / -1e-9 - continuous))
    print(f"Icp {icp * 1e6:.2f} uA: largest difference {100 * difference:.2f} % of the step")
    assert difference < tolerance


# Fallback pump currents

FLL = {"vctrl_v": [0.28, 0.9, 1.48], "up_a": [4.2e-6, 4.19e-6, 4.1e-6],
       "down_a": [3.93e-6, 4.18e-6, 4.2e-6]}


def test_fallback_current_is_linear_between_points_and_held_at_the_ends():
    print("fll_current: measured points, a midpoint and both ends held")
    params = corner(fll=FLL)
    assert params.fll_current("up", 0.9) == pytest.approx(4.19e-6, rel=1e-12)
    assert params.fll_current("down", 0.59) == pytest.approx((3.93e-6 + 4.18e-6) / 2, rel=1e-12)
    assert params.fll_current("up", 0.1) == pytest.approx(4.2e-6, rel=1e-12)
    assert params.fll_current("down", 1.7) == pytest.approx(4.2e-6, rel=1e-12)


def test_fallback_current_round_trips_through_json(tmp_path):
    print("fll: written and read back with the other parameters")
    path = tmp_path / "params.json"
    corner(fll=FLL).to_json(path)
    again = CornerParameters.from_json(path)
    assert again.fll == FLL
    assert again.fll_current("down", 1.2) == pytest.approx(corner(fll=FLL).fll_current("down", 1.2))


def test_old_parameters_without_fallback_currents_read_as_empty():
    print("fll: a params file from before the fallback reads with an empty table")
    for name in ("tt", "ss", "ff"):
        assert "fll" not in json.loads((CASES / f"model_{name}.json").read_text())
        params = case(name)
        assert params.fll == {}
        with pytest.raises(ValueError, match="no fallback pump currents"):
            params.fll_current("up", 0.9)


@pytest.mark.parametrize("fll", [
    {"vctrl_v": [0.28, 0.9], "up_a": [4.2e-6, 4.19e-6]},
    {"vctrl_v": [0.9, 0.28], "up_a": [4.2e-6, 4.19e-6], "down_a": [4.2e-6, 4.19e-6]},
    {"vctrl_v": [0.9], "up_a": [4.2e-6], "down_a": [4.2e-6]},
    {"vctrl_v": [0.28, 0.9], "up_a": [4.2e-6], "down_a": [4.2e-6, 4.19e-6]},
    {"vctrl_v": [0.28, 0.9], "up_a": [4.2e-6, -4.19e-6], "down_a": [4.2e-6, 4.19e-6]},
    {"vctrl_v": [0.28, 0.9], "up_a": [4.2e-6, float("nan")], "down_a": [4.2e-6, 4.19e-6]},
    {"vctrl_v": [0.28, 0.9], "up_a": ["4.2u", 4.19e-6], "down_a": [4.2e-6, 4.19e-6]},
    {"vctrl_v": [0.28, 0.9], "up_a": [4.2e-6, 4.19e-6], "down_a": [4.2e-6, 4.19e-6], "mid_a": [1, 2]},
])
def test_garbled_fallback_table_fails(fll):
    with pytest.raises(ValueError, match="fallback"):
        corner(fll=fll)


@pytest.mark.parametrize("direction, vctrl", [("sideways", 0.9), ("up", float("nan")), ("down", "0.9")])
def test_fallback_current_refuses_a_bad_request(direction, vctrl):
    with pytest.raises(ValueError):
        corner(fll=FLL).fll_current(direction, vctrl)


# Missing or garbled parameters

def test_from_json_missing_parameter_fails(tmp_path):
    data = json.loads((CASES / "model_tt.json").read_text())
    del data["r_ohm"]
    path = tmp_path / "params.json"
    path.write_text(json.dumps(data))
    with pytest.raises(TypeError):
        CornerParameters.from_json(path)


@pytest.mark.parametrize("window", [(1.35, 0.45), (0.45, float("nan")), ("low", "high"), (0.45,)])
def test_garbled_window_fails(window):
    with pytest.raises(ValueError, match="window"):
        loop.lockable_bands(corner(window_v=window), N)


@pytest.mark.parametrize("changes", [
    {"icp_a": [float("nan")] * 4},
    {"icp_a": [-70e-6] * 4},
    {"ring": {0: (1.1e9, 0.9e9)}},
    {"divider_delay_s": 12e-9},
])
def test_garbled_parameter_fails(changes):
    with pytest.raises(ValueError):
        loop.margin(corner(**changes), 0, N, 0.9)


@pytest.mark.parametrize("ratio", [0, 2.5, "10", True])
def test_bad_ratio_fails(ratio):
    with pytest.raises(ValueError):
        loop.lockable_bands(corner(), ratio)


def test_missing_band_fails_in_margin():
    with pytest.raises(KeyError, match="band 4"):
        loop.margin(corner(fill=False), 4, N, 0.9)


# Trim table

def test_trim_table_on_test_cases(tmp_path):
    corners = [case(name) for name in ("tt", "ss", "ff")]
    table, rows = trim_table.choose(corners)
    assert table == trim_table.choose(corners[::-1])[0]
    band, vlock = loop.searched_lock(corners[0], 10)
    trimmed = trim_table.with_trim(corners[0], band, table[band])
    crossover, _ = loop.margin(trimmed, band, 10, vlock)
    print(f"table {table}, tt band {band} crosses over at {crossover / 1e6:.2f} MHz")
    assert 4e6 <= crossover <= 6e6

    # Check each chosen code against every other code of its band
    for row in rows:
        if row["margin"] is None or row["band"] == band:
            continue
        loops = [trim_table.band_loops(corners, row["band"], code) for code in range(4)]
        safe = [code for code in range(4)
                if min(entry[1] for entry in loops[code]) >= trim_table.MARGIN_FLOOR] or list(range(4))
        spreads = {code: trim_table.spread(loops[code]) for code in safe}
        assert row["code"] in safe
        assert spreads[row["code"]] == min(spreads.values())

    output = tmp_path / "pump_trim.svh"
    trim_table.main([str(CASES / f"model_{name}.json") for name in ("tt", "ss", "ff")]
                    + ["--output", str(output)])
    assert output.read_text().startswith("// Generated by model/trim_table.py")
    assert read_trim_table(output) == table


def test_trim_table_keeps_lower_code_on_tie():
    icp = nominal_icp()
    table, rows = trim_table.choose([corner(icp, corner="tt", icp_a=[icp] * 4)])
    assert table[0] == 0
    assert table[5] == 0 and rows[5]["margin"] is None


def test_trim_table_holds_crossover_window():
    params = corner(nominal_icp(), corner="tt")
    crossover = [loop.margin(trim_table.with_trim(params, 0, code), 0, 10, 0.9)[0]
                 for code in range(4)]
    allowed = [code for code in range(4) if crossover[code] <= 4.5e6]
    assert 0 < len(allowed) < 4
    table, _ = trim_table.choose([params], bandwidth_hz=(0.0, 4.5e6), nominal_hz=8e6,
                                 margin_floor=0)
    assert table[0] == min(allowed)


def test_trim_table_levels_the_gain():
    # A band whose crossover sits far above nominal is trimmed down, in either corner order
    params = corner(nominal_icp(), corner="tt")
    crossover = [loop.margin(trim_table.with_trim(params, 0, code), 0, 10, 0.9)[0]
                 for code in range(4)]
    table, _ = trim_table.choose([params], bandwidth_hz=(0.0, 1e9), nominal_hz=crossover[3],
                                 margin_floor=0)
    assert table[0] == 3
    table, _ = trim_table.choose([params], bandwidth_hz=(0.0, 1e9), nominal_hz=crossover[1],
                                 margin_floor=0)
    assert table[0] == 1


def test_trim_table_fails_without_typical_or_window():
    params = corner(nominal_icp(), corner="tt")
    with pytest.raises(ValueError, match="tt"):
        trim_table.choose([corner(nominal_icp(), corner="ss")])
    with pytest.raises(ValueError, match="no trim code"):
        trim_table.choose([params], bandwidth_hz=(50e6, 60e6))


def test_trim_table_fails_on_garbled_file(tmp_path):
    path = tmp_path / "params.json"
    path.write_text('{"corner": "tt", "vdd": ')
    with pytest.raises(ValueError):
        trim_table.main([str(path), "--output", str(tmp_path / "out.svh")])
    assert not (tmp_path / "out.svh").exists()
