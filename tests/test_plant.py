# Tests of the behavioural loop

import dataclasses
import math
from pathlib import Path

import pytest

from model.parameters import CornerParameters, Ring
from model.plant import LoopPlant

NS = 1e-9
CASES = Path(__file__).resolve().parent / "cases"
KVCO = 264e6
F_BAND0 = 1.0e9
WINDOW = (0.45, 1.35)
ICP = [70e-6, 61e-6, 52e-6, 44e-6]


# Parameters and drivers

def ring_points(kvco=KVCO, bands=range(32)):
    """Linear bands, each 2 % slower than the last, band 0 at 1 GHz at 0.9 V."""
    points = []
    for band in bands:
        center = F_BAND0 * 0.98 ** band
        for vctrl in WINDOW:
            points.append([band, vctrl, center + kvco * (vctrl - 0.9)])
    return points


def parameters(kvco=KVCO, bands=range(32), window=WINDOW):
    return CornerParameters(
        corner="tt", vdd=1.8, temp=27.0, window_v=window, ring=ring_points(kvco, bands),
        icp_a=list(ICP), r_ohm=15e3, c1_f=16e-12, c2_f=0.36e-12,
        pfd_reset_s=0.3e-9, divider_delay_s=0.5e-9, trim_table=[0] * 32)


def run(plant, until, ref_edges=(), chunk=1 * NS):
    """Advance in chunks as the logic bench does, checking the events of each."""
    edges = sorted(edge for edge in ref_edges if edge > plant.time)
    events = []
    index = 0
    while plant.time < until:
        start = plant.time
        stop = min(start + chunk, until)
        batch = []
        while index < len(edges) and edges[index] <= stop:
            batch.append(edges[index])
            index += 1
        new = plant.advance(stop, batch)
        times = [time for time, _, _ in new]
        assert times == sorted(times)
        assert all(start < time <= stop for time in times)
        events += new
    return events


def rises(events, name):
    return [time for time, signal, level in events if signal == name and level == 1]


def falls(events, name):
    return [time for time, signal, level in events if signal == name and level == 0]


def charge(plant):
    return plant.C1 * plant.vc1 + plant.C2 * plant.vctrl


def running(plant, **controls):
    plant.set_controls(enable=1, **controls)
    return plant


# Divider and ring

@pytest.mark.parametrize("ratio", [10, 8])
def test_fb_period_with_hold(ratio):
    print(f"plant: fb period with hold, N = {ratio}")
    params = parameters()
    plant = running(LoopPlant(params, ratio=ratio), band=3, preset=0, hold=1)
    edges = rises(run(plant, 300 * NS), "fb")
    f = params.ring.frequency(3, 0.9)
    assert edges[0] == pytest.approx(ratio / f + params.divider_delay_s, abs=1e-15)
    for before, after in zip(edges, edges[1:]):
        assert after - before == pytest.approx(ratio / f, abs=1e-15)


def test_fb_falls_half_a_reference_period_later():
    plant = running(LoopPlant(parameters()), preset=0, hold=1)
    events = run(plant, 100 * NS)
    for rise, fall in zip(rises(events, "fb"), falls(events, "fb")):
        assert fall - rise == pytest.approx(5 * NS, abs=1e-15)


def test_ring_scale_multiplies_frequency():
    print("plant: ring scale 1.1")
    plant = running(LoopPlant(parameters(), ring_scale=1.1), preset=0, hold=1)
    edges = rises(run(plant, 200 * NS), "fb")
    assert edges[1] - edges[0] == pytest.approx(10 / 1.1e9, abs=1e-15)
    assert plant.frequency_hz == pytest.approx(1.1e9)


def test_band_and_ratio_change_at_once():
    print("plant: band 0 to 5, then N = 10 to 8")
    params = parameters()
    plant = running(LoopPlant(params), preset=0, hold=1)
    run(plant, 55 * NS)
    plant.set_controls(band=5)
    edges = rises(run(plant, 150 * NS), "fb")
    assert edges[-1] - edges[-2] == pytest.approx(10 / params.ring.frequency(5, 0.9), abs=1e-15)
    plant.set_controls(ratio=8)
    edges = rises(run(plant, 250 * NS), "fb")
    assert edges[-1] - edges[-2] == pytest.approx(8 / params.ring.frequency(5, 0.9), abs=1e-15)


def test_enable_low_stops_fb_and_restarts_in_phase_zero():
    print("plant: enable low, then high again")
    params = parameters()
    plant = running(LoopPlant(params), preset=0, hold=1)
    run(plant, 50 * NS)
    plant.set_controls(enable=0)
    assert plant.frequency_hz == 0.0
    stopped = rises(run(plant, 200 * NS), "fb")
    assert all(time <= 50 * NS + params.divider_delay_s for time in stopped)
    plant.set_controls(enable=1)
    edges = rises(run(plant, 250 * NS), "fb")
    assert edges[0] == pytest.approx(200 * NS + 10 / F_BAND0 + params.divider_delay_s, abs=1e-15)


def test_frequency_follows_ring_table():
    params = parameters()
    plant = running(LoopPlant(params), band=7)
    for vctrl in (0.2, 0.45, 0.8, 1.1, 1.35, 1.7):
        plant.vctrl = vctrl
        assert plant.frequency_hz == pytest.approx(params.ring.frequency(7, vctrl), rel=1e-12)
    plant.vctrl = 0.9
    assert plant.Kvco == pytest.approx(KVCO, rel=1e-9)


# PFD and pump

@pytest.mark.parametrize("offset, trim", [(0.2 * NS, 0), (-0.3 * NS, 2)])
def test_charge_per_cycle_is_icp_times_offset(offset, trim):
    print(f"plant: {offset / NS:+.1f} ns offset, trim {trim}")
    params = parameters(kvco=0.0)
    plant = running(LoopPlant(params), preset=0, hold=0, trim=trim)
    fb_times = [10 * k * NS + params.divider_delay_s for k in range(1, 8)]
    refs = [time - offset for time in fb_times]
    previous = None
    for k in range(7):
        run(plant, fb_times[k] - 2 * NS, refs)
        if previous is not None:
            assert charge(plant) - previous == pytest.approx(ICP[trim] * offset, rel=1e-6)
            assert plant.last_offset_s == pytest.approx(offset, abs=1e-15)
        previous = charge(plant)


def test_filter_response_to_one_up_pulse():
    print("plant: filter after a 1 ns up pulse")
    params = parameters(kvco=0.0)
    plant = running(LoopPlant(params), preset=0, hold=0)
    fb_time = 10 * NS + params.divider_delay_s
    run(plant, fb_time, [fb_time - 1 * NS])
    R, C1, C2, Icp = params.r_ohm, params.c1_f, params.c2_f, ICP[0]
    tau = R * C1 * C2 / (C1 + C2)
    drop = Icp * R * C1 / (C1 + C2) * (1 - math.exp(-1 * NS / tau))
    assert plant.vctrl - plant.vc1 == pytest.approx(drop, rel=1e-6)
    assert plant.vctrl == pytest.approx(0.9 + (Icp * 1 * NS + C1 * drop) / (C1 + C2), rel=1e-9)
    run(plant, fb_time + 4 * NS)
    drop *= math.exp(-4 * NS / tau)
    assert plant.vctrl - plant.vc1 == pytest.approx(drop, rel=1e-6)


def test_reset_pulse_on_both_up_and_down():
    print("plant: PFD reset pulse")
    params = parameters(kvco=0.0)
    plant = running(LoopPlant(params), preset=0, hold=1)
    fb_times = [10 * k * NS + params.divider_delay_s for k in range(1, 6)]
    refs = [time - 0.4 * NS for time in fb_times]
    events = run(plant, 55 * NS, refs)
    up_width = [fall - rise for rise, fall in zip(rises(events, "up"), falls(events, "up"))]
    down_width = [fall - rise for rise, fall in zip(rises(events, "down"), falls(events, "down"))]
    assert len(up_width) == len(down_width) == 5
    assert up_width == pytest.approx([0.4 * NS + params.pfd_reset_s] * 5, abs=1e-15)
    assert down_width == pytest.approx([params.pfd_reset_s] * 5, abs=1e-15)


def test_pump_clamps_to_window_and_preset_returns_to_mid_rail():
    print("plant: up held high, then preset")
    params = parameters()
    plant = LoopPlant(params)
    plant.set_controls(preset=0, hold=0)
    run(plant, 2000 * NS, [5 * NS])
    assert plant.vctrl == pytest.approx(WINDOW[1], abs=1e-12)
    assert 1.3 < plant.vc1 <= WINDOW[1]
    plant.set_controls(preset=1)
    run(plant, 2200 * NS)
    assert plant.vctrl == pytest.approx(0.9, abs=1e-3)
    assert plant.vc1 > 0.9 + 0.1

    # Let the C1 node follow through R
    run(plant, 3600 * NS)
    assert plant.vc1 == pytest.approx(0.9, abs=1e-3)


@pytest.mark.parametrize("tau", [10e-9, 40e-9])
def test_preset_follows_the_measured_time_constant(tau):
    params = dataclasses.replace(parameters(), preset_tau_s=tau)
    plant = LoopPlant(params)
    plant.set_controls(preset=0, hold=0)
    run(plant, 2000 * NS, [5 * NS])
    start = plant.vctrl
    plant.set_controls(preset=1)
    run(plant, plant.time + tau)
    assert plant.vctrl - 0.9 == pytest.approx((start - 0.9) / math.e, rel=1e-3)


def test_hold_stops_the_pump():
    plant = LoopPlant(parameters())
    plant.set_controls(preset=0)
    run(plant, 500 * NS, [5 * NS])
    assert plant.up
    assert plant.vctrl == pytest.approx(0.9, abs=1e-12)
    assert plant.vc1 == pytest.approx(0.9, abs=1e-12)


# Closed loop

@pytest.mark.parametrize("offset", [1 * NS, -1 * NS])
def test_loop_settles_from_offset(offset):
    print(f"plant: loop started {offset / NS:+.0f} ns off")
    params = parameters()
    plant = running(LoopPlant(params))
    refs = [10 * k * NS + params.divider_delay_s - offset for k in range(1, 400)]
    run(plant, 300 * NS, refs)
    assert plant.last_offset_s == pytest.approx(offset, abs=1e-12)
    plant.set_controls(preset=0, hold=0)
    run(plant, 330 * NS, refs)
    assert (plant.vctrl - 0.9) * offset > 0
    run(plant, 3000 * NS, refs)
    assert abs(plant.last_offset_s) < 5e-12
    assert plant.frequency_hz == pytest.approx(F_BAND0, rel=1e-4)


# Bad inputs

def test_bad_advance_raises():
    plant = LoopPlant(parameters())
    plant.advance(10 * NS)
    with pytest.raises(ValueError):
        plant.advance(5 * NS)
    with pytest.raises(ValueError):
        plant.advance(20 * NS, [15 * NS, 12 * NS])
    with pytest.raises(ValueError):
        plant.advance(20 * NS, [10 * NS])
    with pytest.raises(ValueError):
        plant.advance(20 * NS, [21 * NS])
    with pytest.raises(ValueError):
        plant.advance(float("nan"))


@pytest.mark.parametrize("controls", [
    {"band": 32}, {"band": -1}, {"band": 2.5}, {"trim": 4}, {"ratio": 0},
    {"enable": 2}, {"hold": "high"}, {"preset": None, "band": "x"},
])
def test_bad_controls_raise(controls):
    plant = LoopPlant(parameters())
    with pytest.raises(ValueError):
        plant.set_controls(**controls)


def test_band_without_ring_points_raises():
    plant = LoopPlant(parameters(bands=range(4)))
    with pytest.raises(ValueError):
        plant.set_controls(band=4)


def test_bad_construction_raises():
    with pytest.raises(ValueError):
        LoopPlant(parameters(window=(0.45, 2.0)))
    with pytest.raises(ValueError):
        LoopPlant(parameters(), ring_scale=0)
    with pytest.raises(ValueError):
        LoopPlant(parameters(), ratio=1)
    with pytest.raises(ValueError):
        LoopPlant(parameters(bands=range(1, 4)))


# Bench rings

@pytest.mark.parametrize("name", ["ring_slow.csv", "ring_typical.csv", "ring_fast.csv"])
def test_bench_ring_tables(name):
    print(f"plant: bench ring {name}")
    path = CASES / name
    assert path.read_text().startswith("#")
    ring = Ring.from_csv(path)
    assert ring.codes == list(range(32))
    low = [ring.curve(code)[1][0] for code in ring.codes]
    high = [ring.curve(code)[1][-1] for code in ring.codes]
    assert all(len(ring.curve(code)[0]) == 2 for code in ring.codes)
    assert all(a > b for a, b in zip(low, low[1:]))
    assert all(h > l for l, h in zip(low, high))
    assert 0.3e9 < min(low) and max(high) < 2.5e9


def test_bench_rings_order_by_corner():
    tables = [Ring.from_csv(CASES / name) for name in ("ring_slow.csv", "ring_typical.csv", "ring_fast.csv")]
    for code in range(32):
        slow, typical, fast = (table.frequency(code, 0.45) for table in tables)
        assert slow < typical < fast


# Fallback current

@pytest.mark.parametrize("control, sign", [("fll_up", 1), ("fll_down", -1)])
def test_fallback_current_charges_the_filter_through_the_hold(control, sign):
    print(f"plant: {control} for 40 ns with the main pump held")
    params = parameters(kvco=0.0)
    plant = running(LoopPlant(params, fll_current_a=4e-6), preset=0, hold=1)
    before = charge(plant)
    plant.set_controls(**{control: 1})
    run(plant, 40 * NS)
    plant.set_controls(**{control: 0})
    run(plant, 200 * NS)
    assert charge(plant) - before == pytest.approx(sign * 4e-6 * 40 * NS, rel=1e-9)
    assert plant.vctrl - plant.vc1 == pytest.approx(0.0, abs=1e-6)


def test_preset_overrides_the_fallback_current():
    plant = running(LoopPlant(parameters(kvco=0.0), fll_current_a=4e-6), preset=1, hold=1, fll_up=1)
    run(plant, 500 * NS)
    assert plant.vctrl == pytest.approx(0.9, abs=1e-9)


def test_fallback_current_from_the_parameters_table():
    print("plant: fallback current read from the parameters at vctrl")
    params = parameters(kvco=0.0)
    params.fll = {"vctrl_v": [0.5, 1.3], "up_a": [2e-6, 6e-6], "down_a": [3e-6, 3e-6]}
    plant = running(LoopPlant(params), preset=0, hold=1)
    assert plant.fll_drive(0.9) == 0.0
    plant.set_controls(fll_up=1)
    assert plant.fll_drive(0.9) == pytest.approx(4e-6)
    assert plant.fll_drive(1.6) == pytest.approx(6e-6)
    plant.set_controls(fll_up=0, fll_down=1)
    assert plant.fll_drive(0.9) == pytest.approx(-3e-6)
    given = running(LoopPlant(params, fll_current_a=5e-6), preset=0, hold=1, fll_up=1)
    assert given.fll_drive(0.9) == pytest.approx(5e-6)


def test_fallback_current_is_never_assumed():
    plant = running(LoopPlant(parameters()), preset=0, hold=1)
    with pytest.raises(ValueError, match="no fallback current"):
        plant.set_controls(fll_down=1)
    with pytest.raises(ValueError):
        LoopPlant(parameters(), fll_current_a=-4e-6)
