# Tests of the noise characterisation

import importlib.util
import math
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest
from conftest import missing_probes, ngspice_on_path  # noqa: E402

import environment

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("characterise_noise",
                                              ROOT / "benches" / "characterise" / "noise.py")
noise = importlib.util.module_from_spec(spec)
spec.loader.exec_module(noise)

PERIOD = 1e-9
FC = 1e-15


# Synthetic kick record

def kicked_edges(isf, charges, offsets, cycles=5, settle=20, drift=0.0):
    """Rising edges of a node whose phase steps by isf(phase) * charge at each kick."""
    count = settle + (len(offsets) + 2) * cycles
    n = np.arange(count)
    edges = n * PERIOD + 0.5 * drift * n ** 2
    kick_times = []
    for index, (offset, charge) in enumerate(zip(offsets, charges)):
        before = settle + (index + 1) * cycles
        time = edges[before] + offset * (edges[before + 1] - edges[before])
        kick_times.append(time)
        edges[before + 1:] -= isf(2 * math.pi * offset) * charge * PERIOD / (2 * math.pi)
    return edges, np.array(kick_times)


def sine_isf(phase):
    return 0.02 / FC * np.sin(phase) + 0.003 / FC


# kick_shifts and kick_phases

def test_shifts_recover_sinusoidal_isf():
    print("kick_shifts: 30 kicks on a sinusoidal ISF")
    offsets = np.arange(30) / 30
    charges = [2 * FC] * 30
    edges, kicks = kicked_edges(sine_isf, charges, offsets)
    shifts = noise.kick_shifts(edges, kicks, PERIOD)
    expected = sine_isf(2 * math.pi * offsets) * 2 * FC
    assert shifts == pytest.approx(expected, abs=1e-6)
    phases = noise.kick_phases(edges, kicks, PERIOD)
    assert phases == pytest.approx(2 * math.pi * offsets, abs=1e-6)


def test_advance_is_positive():
    edges, kicks = kicked_edges(lambda phase: 0.01 / FC, [FC], [0.25])
    assert noise.kick_shifts(edges, kicks, PERIOD)[0] == pytest.approx(0.01, rel=1e-6)
    edges, kicks = kicked_edges(lambda phase: -0.01 / FC, [FC], [0.25])
    assert noise.kick_shifts(edges, kicks, PERIOD)[0] == pytest.approx(-0.01, rel=1e-6)


def test_shifts_ignore_slow_drift():
    print("kick_shifts: period drifting by 1e-5 a cycle")
    offsets = np.arange(20) / 20
    edges, kicks = kicked_edges(sine_isf, [2 * FC] * 20, offsets, drift=1e-5 * PERIOD)
    shifts = noise.kick_shifts(edges, kicks, PERIOD)
    expected = sine_isf(2 * math.pi * offsets) * 2 * FC
    assert shifts == pytest.approx(expected, abs=2e-4)


def test_kick_phase_quarter_cycle():
    edges = np.arange(10) * PERIOD
    assert noise.kick_phases(edges, [3.25 * PERIOD], PERIOD)[0] == pytest.approx(math.pi / 2)


def test_missing_edge_fails():
    edges, kicks = kicked_edges(sine_isf, [FC] * 3, [0.1, 0.4, 0.7])
    with pytest.raises(ValueError, match="missing or extra"):
        noise.kick_shifts(np.delete(edges, 30), kicks, PERIOD)


def test_garbled_kicks_fail():
    edges, kicks = kicked_edges(sine_isf, [FC] * 3, [0.1, 0.4, 0.7])
    with pytest.raises(ValueError):
        noise.kick_shifts(edges, [kicks[1], kicks[0], kicks[2]], PERIOD)
    with pytest.raises(ValueError):
        noise.kick_shifts(edges, [kicks[0], float("nan")], PERIOD)
    with pytest.raises(ValueError):
        noise.kick_shifts(edges, [], PERIOD)


# ISF

def test_isf_interpolates_sine():
    phases = 2 * math.pi * (np.arange(30) + 0.3) / 30
    isf = noise.isf_from_kicks(phases[::-1], sine_isf(phases[::-1]))
    grid = np.linspace(0, 2 * math.pi, 100)
    assert isf(grid) == pytest.approx(sine_isf(grid), abs=0.01 * 0.02 / FC)
    assert isf.rms() == pytest.approx(math.sqrt(0.003 ** 2 + 0.02 ** 2 / 2) / FC, rel=0.01)


def test_isf_with_a_gap_fails():
    phases = np.linspace(0, math.pi, 20)
    with pytest.raises(ValueError, match="gap"):
        noise.isf_from_kicks(phases, sine_isf(phases))


def test_linearity_error():
    phases = 2 * math.pi * (np.arange(30) + 0.3) / 30
    isf = noise.isf_from_kicks(phases, sine_isf(phases))
    twins = phases[::6]
    assert noise.linearity_error(isf, twins, sine_isf(twins)) == pytest.approx(0, abs=1e-12)
    error = noise.linearity_error(isf, twins, 1.05 * sine_isf(twins))
    expected = math.sqrt(np.mean((0.05 * sine_isf(twins)) ** 2)) / isf.rms()
    assert error == pytest.approx(expected, rel=1e-6)
    with pytest.raises(ValueError):
        noise.linearity_error(isf, twins, sine_isf(twins)[:2])


# Phase noise from the ISF and cyclostationary noise

def test_white_noise_on_constant_isf():
    print("thermal_phase_noise: constant ISF, white current noise")
    level, psd = 1e13, 1e-24
    s_phi = noise.thermal_phase_noise(np.full((1, 30), level), np.full((1, 30), psd), [1e6])
    expected = psd * level ** 2 / (2 * math.pi * 1e6) ** 2
    assert s_phi[0] == pytest.approx(expected, rel=1e-9)
    assert noise.dbc(s_phi)[0] == pytest.approx(10 * math.log10(expected / 2), abs=1e-6)
    assert noise.dbc(s_phi)[0] == pytest.approx(-119.0, abs=0.1)


def test_white_noise_on_sine_isf_takes_mean_square():
    phases = 2 * math.pi * np.arange(40) / 40
    isf = np.sin(phases)[None, :] * 1e13
    s_phi = noise.thermal_phase_noise(isf, np.full((1, 40), 1e-24), [1e6])
    assert s_phi[0] == pytest.approx(0.5 * 1e-24 * 1e26 / (2 * math.pi * 1e6) ** 2, rel=1e-9)


def test_white_noise_adds_over_nodes():
    one = noise.thermal_phase_noise(np.full((1, 10), 1e13), np.full((1, 10), 1e-24), [1e6])
    three = noise.thermal_phase_noise(np.full((3, 10), 1e13), np.full((3, 10), 1e-24), [1e6])
    assert three[0] == pytest.approx(3 * one[0])


def test_folded_level_of_a_flat_spectrum_is_the_cycle_mean():
    print("folded_level: flat PSD gives the cycle mean of ISF squared times the PSD")
    x = 2 * math.pi * np.arange(30) / 30
    isf = np.array([1e13 * np.cos(x), 1e13 * (0.3 + np.sin(2 * x))])
    psd = np.full((2, 30), 1e-24)
    level = noise.folded_level(isf, psd, np.full((15, 2, 30), 1e-24))
    assert level == pytest.approx(float(np.sum(np.mean(isf ** 2 * psd, axis=1))), rel=1e-12)


def test_folded_level_reads_each_harmonic_at_its_frequency():
    # An ISF of cos x folds only the noise at f0, with half its square's peak
    x = 2 * math.pi * np.arange(30) / 30
    isf = 1e13 * np.cos(x)[None, :]
    at_f0 = np.zeros((15, 1, 30))
    at_f0[0] = 1e-24
    assert noise.folded_level(isf, np.zeros((1, 30)), at_f0) == pytest.approx(0.5e26 * 1e-24)
    at_2f0 = np.zeros((15, 1, 30))
    at_2f0[1] = 1e-24
    assert noise.folded_level(isf, np.full((1, 30), 1e-24), at_2f0) < 1e-12 * 0.5e26 * 1e-24


def test_folded_level_garbled_fails():
    with pytest.raises(ValueError, match="harmonics"):
        noise.folded_level(np.ones((1, 30)), np.ones((1, 30)), np.ones((14, 1, 30)))
    with pytest.raises(ValueError, match="harmonic PSD"):
        noise.folded_level(np.ones((1, 30)), np.ones((1, 30)), np.full((15, 1, 30), -1.0))


def test_flicker_of_opposite_devices_adds_in_power():
    print("flicker_phase_noise: pull-up and pull-down on an ISF of both signs")
    points = 40
    isf = np.where(np.arange(points) < points // 2, 1e13, -1e13)[None, :]
    pull_up = np.where(np.arange(points) < points // 2, 1e-20, 0.0)
    pull_down = np.where(np.arange(points) >= points // 2, 1e-20, 0.0)
    offsets = np.array([1e5, 1e6])
    psd = np.stack([np.stack([pull_up, pull_down])[:, None, :] * 1e3 / f for f in offsets])
    s_phi = noise.flicker_phase_noise(isf, psd, offsets)
    each = (1e13 * np.sqrt(1e-20 * 1e3 / offsets) / 2) ** 2
    assert s_phi == pytest.approx(2 * each / (2 * math.pi * offsets) ** 2, rel=1e-9)


def test_flicker_garbled_fails():
    with pytest.raises(ValueError):
        noise.flicker_phase_noise(np.ones((1, 4)), np.ones((2, 1, 1, 4)), [1e6])
    with pytest.raises(ValueError):
        noise.flicker_phase_noise(np.ones((1, 4)), -np.ones((1, 1, 1, 4)), [1e6])


def test_white_garbled_fails():
    with pytest.raises(ValueError):
        noise.thermal_phase_noise(np.ones((1, 4)), np.ones((1, 5)), [1e6])
    with pytest.raises(ValueError):
        noise.thermal_phase_noise(np.ones((1, 4)), np.full((1, 4), np.nan), [1e6])
    with pytest.raises(ValueError):
        noise.thermal_phase_noise(np.ones((1, 4)), np.ones((1, 4)), [0.0])


def test_power_law_extends_flicker():
    frequencies = np.array([1e3, 1e4, 1e5, 1e6])
    flicker = 1e-18 * (1e3 / frequencies) ** 1.1
    extended = noise.power_law(frequencies, flicker, 1e3, 1e6, np.array([1e7, 1e8]))
    assert extended == pytest.approx(1e-18 * (1e3 / np.array([1e7, 1e8])) ** 1.1, rel=1e-6)


def test_power_law_of_silent_device_is_zero():
    frequencies = np.array([1e3, 1e4, 1e5, 1e6])
    assert noise.power_law(frequencies, np.zeros(4), 1e3, 1e6, np.array([1e7])) == [0.0]
    with pytest.raises(ValueError):
        noise.power_law(frequencies, np.array([1e-18, 0, 0, 0]), 1e3, 1e6, np.array([1e7]))


# Sensitivities, pump and worst point

def test_gate_sensitivity_separates_nets():
    a, b = -1.4e9, 2.1e9
    shifts = np.array([[0.01, 0.004], [-0.01, -0.004], [0.0, 0.02], [0.0, -0.02]])
    frequency_shifts = shifts @ np.array([a, b])
    assert noise.gate_sensitivity(shifts, frequency_shifts) == pytest.approx([a, b])
    assert noise.gate_sensitivity(shifts[::-1], frequency_shifts[::-1]) == pytest.approx([a, b])


def test_gate_sensitivity_needs_separate_nudges():
    with pytest.raises(ValueError, match="separate"):
        noise.gate_sensitivity([[0.01, 0.02], [0.02, 0.04]], [1.0, 2.0])
    with pytest.raises(ValueError):
        noise.gate_sensitivity([[0.01, 0.0], [0.0, 0.01]], [1.0])


def test_pump_average_weights_states():
    on, off = np.array([1e-22, 2e-22]), np.array([1e-26, 1e-26])
    assert noise.pump_average(on, off, 0.05) == pytest.approx(0.05 * on + 0.95 * off)
    with pytest.raises(ValueError):
        noise.pump_average(on, off, 1.5)
    with pytest.raises(ValueError):
        noise.pump_average(on, -off, 0.05)


def test_loudest_point_in_both_orders():
    quiet = (3, np.array([1e-20, 1e-22]), 1e-24)
    loud = (7, np.array([5e-20, 1e-22]), 1e-24)
    assert noise.loudest_point([quiet, loud])[0] == 7
    assert noise.loudest_point([loud, quiet])[0] == 7
    with pytest.raises(ValueError):
        noise.loudest_point([])


# Netlist reading

def test_ring_paths_follow_the_netlist():
    print("ring_paths: test ring")
    cells = noise.read_cells((CASES / "noise_ring.spice").read_text())
    paths = noise.ring_paths(cells["ring"])
    assert paths.nodes == ["a", "a2", "a3"]
    assert sorted(device.name for device in paths.inverters) == \
        ["xn1", "xn2", "xn3", "xp1", "xp2", "xp3"]
    assert sorted((device.name, node) for device, node in paths.starving) == \
        [("xf1", "a"), ("xf2", "a2"), ("xf3", "a3"), ("xh1", "a"), ("xh2", "a2"), ("xh3", "a3")]
    assert paths.gates == ["nb", "pb"]
    assert paths.current_path == {"xdiode", "xfloor", "xvi", "xrvi", "xpd", "xpn", "xnd",
                                  "xh1", "xh2", "xh3", "xf1", "xf2", "xf3"}


def test_continuation_and_comments_are_read():
    cells = noise.read_cells((CASES / "noise_ring.spice").read_text())
    device = next(device for device in cells["ring"].devices if device.name == "xn3")
    assert device.nodes == ["a3", "a2", "sn3", "vss"]
    tap = next(device for device in cells["ring"].devices if device.name == "xtp")
    assert tap.model == "sky130_fd_pr__pfet_01v8"


def test_even_ring_fails():
    cells = noise.read_cells((CASES / "noise_ring.spice").read_text())
    with pytest.raises(ValueError, match="odd ring"):
        noise.ring_paths(cells["pair"])


def test_series_resistor_end():
    cells = noise.read_cells((CASES / "noise_ring.spice").read_text())
    assert noise.series_resistor(cells["filter"], "vctrl") == ("nr", ["xr1", "xr2"])
    with pytest.raises(ValueError):
        noise.series_resistor(cells["filter"], "vss")


def test_garbled_netlist_fails():
    with pytest.raises(ValueError):
        noise.read_cells("+ w=1\n")
    with pytest.raises(ValueError):
        noise.read_cells(".subckt\n.ends\n")


# Noise output

def test_raw_and_device_noise():
    vectors = noise.read_raw(CASES / "noise_frozen_spectra.txt")
    assert vectors["frequency"] == pytest.approx([1e3, 1e7])
    flicker, white = noise.device_noise(vectors)
    assert flicker[("xvco", "xpi1")] == pytest.approx([2e-22, 2e-25])
    assert white[("xvco", "xpi1")] == pytest.approx([1e-22, 1e-22])
    assert white[("xlf", "xr1")] == pytest.approx([4e-23, 4e-23])


def test_missing_raw_fails(tmp_path):
    with pytest.raises(ValueError, match="not found"):
        noise.read_raw(tmp_path / "absent.raw")


def test_garbled_raw_fails(tmp_path):
    text = (CASES / "noise_frozen_spectra.txt").read_text()
    path = tmp_path / "short.raw"
    path.write_text(text.rsplit("\n", 3)[0] + "\n")
    with pytest.raises(ValueError, match="values"):
        noise.read_raw(path)
    path.write_text(text.replace("4.0e-23", "four"))
    with pytest.raises(ValueError, match="cannot parse"):
        noise.read_raw(path)
    path.write_text("Title: nothing\n")
    with pytest.raises(ValueError, match="not an ASCII rawfile"):
        noise.read_raw(path)


def test_no_device_vectors_fails():
    with pytest.raises(ValueError):
        noise.device_noise({"frequency": np.ones(2), "onoise_spectrum": np.ones(2)})


def test_gm_table_garbled_fails():
    good = "".join(f"gm point {point}\n@m.x[gm] = 1e-3\n" for point in range(noise.FROZEN_POINTS))
    assert noise._gm_table(good, 1).shape == (noise.FROZEN_POINTS, 1)
    with pytest.raises(RuntimeError):
        noise._gm_table(good.replace("1e-3", "0", 1), 1)
    with pytest.raises(RuntimeError):
        noise._gm_table(good.split("gm point 5")[0], 1)


# Entry point

def test_measure_missing_file_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n")
    with pytest.raises(ValueError, match="not found"):
        noise.measure(header, tmp_path / "absent.spice", tmp_path, "tt", 1.8, 9, 0.947)


def test_measure_netlist_without_cells_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text((CASES / "noise_ring.spice").read_text())
    with pytest.raises(ValueError, match="lacks"):
        noise.measure(header, netlist, tmp_path, "tt", 1.8, 9, 0.947)


def test_measure_bad_lock_point_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n")
    with pytest.raises(ValueError):
        noise.measure(header, header, tmp_path, "tt", 1.8, 40, 0.947)
    with pytest.raises(ValueError):
        noise.measure(header, header, tmp_path, "tt", 1.8, 9, 2.5)


# Probe of the bias nets' DC resistances, run in ngspice on a resistor network

def test_resistance_lines_resolve_a_kilohm_net(tmp_path):
    # A kilohm net moves by about a microvolt under the 1 nA probe, which is
    # below the six digits that a shell variable keeps of a rest voltage
    deck = ["Probe of DC resistances", "v1 top 0 0.9",
            "r1 top a 1k", "r2 a 0 1.23456789k", "r3 top b 10meg", "r4 b 0 20meg",
            "i0 0 a dc 0", "i1 0 b dc 0", ".control"]
    deck += noise.resistance_lines(["a", "b"], "i") + ["quit", ".endc", ".end", ""]
    (tmp_path / "probe.spice").write_text("\n".join(deck))
    result = subprocess.run(["ngspice", "-b", "probe.spice"], cwd=tmp_path,
                            capture_output=True, text=True, timeout=60)
    found = [float(line.split()[2]) for line in result.stdout.splitlines()
             if line.startswith("resistance ")]
    expected = [1e3 * 1234.56789 / 2234.56789, 10e6 * 20e6 / 30e6]
    assert len(found) == 2, result.stdout + result.stderr
    for value, target in zip(found, expected):
        assert value == pytest.approx(target, rel=1e-3)


# The ring's current path through ring and ring_bias

# Nets that the drawn ring labels, besides its ports
LABELLED = {"o1", "o2", "o3", "sp1", "sp2", "sp3", "sn1", "sn2", "sn3", "ta"}


def vco_text(ring_text=None):
    """The vco level with its two leaf cells, the ring's schematic or the given text."""
    paths = environment.schematics(["vco"])
    return "\n".join(ring_text if ring_text is not None and path.stem == "ring" else path.read_text()
                     for path in paths)


def extracted_ring(text, seed=3):
    """The ring's schematic as an extractor would give it back.

    Devices are renamed X0, X1, ... in a shuffled order, every net that the
    layout does not label gets a made-up name, the transistors at odd places
    of that order have their drain and source swapped, and the wire estimates
    give way to parasitic capacitors. Returns the text and each new device name's schematic name.
    """
    cell = noise.read_cells(text)["ring"]
    generator = np.random.default_rng(seed)
    order = generator.permutation(len(cell.devices))
    inner = sorted({node for device in cell.devices for node in device.nodes}
                   - set(cell.ports) - LABELLED)
    made_up = {net: f"a_{100 + 7 * index}_{generator.integers(1000)}#" for index, net in enumerate(inner)}
    lines, names = [f".subckt ring {' '.join(cell.ports)}"], {}
    for number, index in enumerate(order):
        device = cell.devices[index]
        if device.name.startswith("cw"):
            continue
        nodes = [made_up.get(node, node) for node in device.nodes]
        if device.kind == "fet" and number % 2:
            nodes[0], nodes[2] = nodes[2], nodes[0]
        name = f"X{len(names)}"
        names[name.lower()] = device.name
        lines.append(f"{name} {' '.join(nodes)} {device.model} w=1 l=0.15")
    lines += [f"C{index} {net} vss 0.{index + 1}f" for index, net in enumerate(["o1", "ta"] + inner[:3])]
    return "\n".join(lines + [".ends ring", ""]), names


def kept_groups(paths):
    """Group that the characterisation gives each device of the flattened vco."""
    starving = {device.name for device, _ in paths.starving}
    return lambda name: noise.source_group(("xvco", *name.split(".")), starving, paths.current_path)


def check_current_path(cells, paths):
    """Every transistor and resistor of ring_bias, and every header and footer, is a kept source."""
    group = kept_groups(paths)
    bias = [device.name for device in cells["ring_bias"].devices if device.kind in ("fet", "res")]
    assert len(bias) > 20
    dropped = [name for name in bias if group(f"xring_bias.{name}") != "current_path"]
    assert dropped == []
    assert len(paths.starving) == 12
    assert all(group(device.name) == "starving" for device, _ in paths.starving)
    assert {"pb", "nb", "pff", "nff"} == set(paths.gates)
    assert paths.nodes == ["xring.o1", "xring.o2", "xring.o3"]


def test_every_ring_bias_device_is_a_noise_source():
    print("ring_paths: vco level over ring and ring_bias, flattened")
    cells = noise.read_cells(vco_text())
    paths = noise.ring_paths(noise.flatten(cells, "vco"))
    check_current_path(cells, paths)

    # Keep the ring's own stages, bank and tap among the ring's devices
    group = kept_groups(paths)
    ring = [f"xring.{device.name}" for device in cells["ring"].devices if device.kind == "fet"]
    starving = {device.name for device, _ in paths.starving}
    assert {group(name) for name in ring if name not in starving} == {"ring"}
    for path, expected in ((("xmux", "xn1"), "ring"), (("xbias", "xm1"), "bias_generator"),
                           (("xbuf_enable",), "bench")):
        assert noise.source_group(path, starving, paths.current_path) == expected


def test_the_current_path_holds_on_an_extracted_ring():
    print("ring_paths: ring renamed X0..Xn with made-up inner nets")
    schematic = noise.read_cells(vco_text())
    expected = noise.ring_paths(noise.flatten(schematic, "vco"))
    text, names = extracted_ring((ROOT / "circuits" / "ring.spice").read_text())
    cells = noise.read_cells(vco_text(text))
    paths = noise.ring_paths(noise.flatten(cells, "vco"))
    check_current_path(cells, paths)

    # Find the same headers and footers, under the extractor's names
    def schematic_name(name):
        return "xring." + names[name.split(".")[1]] if name.startswith("xring.") else name

    assert sorted((schematic_name(device.name), node) for device, node in paths.starving) == \
        sorted((device.name, node) for device, node in expected.starving)
    assert {schematic_name(name) for name in paths.current_path} == expected.current_path
    assert sorted(schematic_name(device.name) for device in paths.inverters) == \
        sorted(device.name for device in expected.inverters)


def test_flatten_names_devices_and_nets_by_instance():
    cells = noise.read_cells(vco_text())
    flat = noise.flatten(cells, "vco")
    devices = {device.name: device for device in flat.devices}
    assert flat.ports == cells["vco"].ports
    assert devices["xring.xphf1"].nodes == ["xring.sp1", "pff", "vdd", "vdd"]
    assert devices["xring_bias.xnvi"].nodes == ["xring_bias.vd", "vctrl", "xring_bias.vs", "vss"]
    assert devices["xring_bias.cwvd"].nodes == ["xring_bias.vd", "vss"]
    assert not any(device.model in ("ring", "ring_bias") for device in flat.devices)


def test_flatten_refuses_a_wrong_instance():
    cells = noise.read_cells(".subckt top a vss\nx1 a leaf\n.ends\n.subckt leaf a b\n.ends\n")
    with pytest.raises(ValueError, match="ports"):
        noise.flatten(cells, "top")
    cells = noise.read_cells(".subckt top a\nx1 a top\n.ends\n")
    with pytest.raises(ValueError, match="itself"):
        noise.flatten(cells, "top")


def test_ring_decks_probe_the_ring_below_its_level(tmp_path):
    print("noise decks: probes inside the ring and between the cells")
    cells = noise.read_cells(vco_text() + "\n".join(
        (ROOT / "circuits" / f"{name}.spice").read_text() for name in ("bias", "phase_splitter", "clock_mux")))
    paths = noise.ring_paths(noise.flatten(cells, "vco"))
    context = noise.Context(("header.spice", "cells.spice", ""), 1.8, 27.0, 12, 0.9, cells, paths)
    nudges = noise.nudge_deck(context, 1e-9, [([0.0] * len(paths.gates), 0.9)])
    kicks = noise.kick_deck(context, 1e-9, [10e-9, 20e-9], [2e-15, 2e-15])
    frozen = noise.frozen_deck(context, np.full((2, 3), 0.9), np.ones(len(paths.gates)), 1e9)
    assert "inudge0 0 xvco.nb dc 0" in nudges and "v(xvco.pff)" in nudges
    assert ".ic v(xvco.xring.o1)=0" in kicks and "ikick 0 xvco.xring.o1 pwl(" in kicks
    assert "wrdata kicks.txt v(xvco.xring.o1) v(xvco.xring.o2) v(xvco.xring.o3)" in kicks
    assert "vhold2 xvco.xring.o3 0 dc 0.900000" in frozen
    assert "print @m.xvco.xring.xphf1.msky130_fd_pr__pfet_01v8_lvt[gm]" in frozen
    assert "print @m.xvco.xring.xnfv3.msky130_fd_pr__nfet_01v8_lvt[gm]" in frozen
    assert "xvco vctrl band0 band1 band2 band3 band4 ibias_vco enable preset clk vdd vss vco" in frozen

    # Find every name below xvco in the vco level and its leaf cells
    names = set()
    for text in (nudges, kicks, frozen):
        names |= set(re.findall(r"(?<![\w.@])(xvco(?:\.\w+)+)", text))
        names |= set(re.findall(r"@m\.xvco\.[\w.]+\[gm\]", text))
    assert len(names) == len(paths.gates) + len(paths.nodes) + len(paths.starving)
    assert missing_probes(sorted(names), vco_text(), {"xvco": "vco"}) == []


# Runs that stop short

def fake_ngspice(tmp_path, monkeypatch, log):
    fake = CASES / "model_fake_ngspice.py"
    ngspice_on_path(tmp_path, monkeypatch, fake)
    monkeypatch.delenv("MODEL_FAKE_DATA", raising=False)
    (tmp_path / "fake.log").write_text(log)
    monkeypatch.setenv("MODEL_FAKE_LOG", str(tmp_path / "fake.log"))


def test_simulator_passes_a_clean_log(tmp_path, monkeypatch):
    print("Simulator.run: a clean log is returned")
    fake_ngspice(tmp_path, monkeypatch, "Circuit: * noise\n")
    assert "Circuit" in noise.Simulator(tmp_path / "run", lambda text: None).run("deck", "* deck\n")


def test_simulator_passes_source_stepping_that_gmin_stepping_rescues(tmp_path, monkeypatch):
    print("Simulator.run: a failed source stepping followed by a solved gmin stepping passes")
    fake_ngspice(tmp_path, monkeypatch, "Circuit: * noise\n"
                 "Warning: source stepping failed\n"
                 "Note: Starting true gmin stepping\n"
                 "Note: True gmin stepping completed\n")
    assert "gmin" in noise.Simulator(tmp_path / "run", lambda text: None).run("deck", "* deck\n")


@pytest.mark.parametrize("line", ["doAnalyses: TRAN:  Timestep too small", "tran simulation(s) aborted",
                                  "Error: singular matrix", "simulation interrupted"])
def test_simulator_fails_on_an_abort(tmp_path, monkeypatch, line):
    print(f"Simulator.run: fails on {line!r}")
    fake_ngspice(tmp_path, monkeypatch, f"Circuit: * noise\n{line}\n")
    with pytest.raises(RuntimeError, match="ngspice failed"):
        noise.Simulator(tmp_path / "run", lambda text: None).run("deck", "* deck\n")


def test_read_run_needs_the_stop_time(tmp_path):
    print("read_run: nudge and kick data must reach the run's stop")
    t = np.linspace(0, 28.8e-9, 500)
    np.savetxt(tmp_path / "full.txt", np.column_stack([t, np.sin(t * 1e9)]))
    assert noise.read_run(tmp_path / "full.txt", 28.8e-9, "nudge run 0").shape == (500, 2)
    np.savetxt(tmp_path / "short.txt", np.column_stack([t[:300], np.sin(t[:300] * 1e9)]))
    with pytest.raises(ValueError, match="nudge run 0.*before the run's stop"):
        noise.read_run(tmp_path / "short.txt", 28.8e-9, "nudge run 0")
