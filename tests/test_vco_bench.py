# Tests of the VCO bench measurements

import numpy as np
import pytest

import environment
import vco

VDD = 1.8
NS = 1e-9


# Signal helpers

def clock(frequency, t_stop, duty=0.5, step=5e-12, start_period=None):
    """Full-swing clock from 0 V, optionally with a longer first period."""
    t = np.arange(0.0, t_stop, step)
    period = 1.0 / frequency
    phase = t / period
    if start_period is not None:
        late = t >= start_period
        phase = np.where(late, 1.0 + (t - start_period) / period, t / start_period)
    high = (phase % 1.0) >= (1.0 - duty)
    return t, np.where(high, VDD, 0.0)


# clock_frequency

def test_frequency_known_answer():
    print("clock_frequency: 1.25 GHz clock")
    t, v = clock(1.25e9, 20 * NS)
    assert vco.clock_frequency(t, v, VDD) == pytest.approx(1.25e9, rel=1e-3)


def test_frequency_independent_of_duty():
    t, v = clock(0.8e9, 25 * NS, duty=0.3)
    assert vco.clock_frequency(t, v, VDD) == pytest.approx(0.8e9, rel=1e-3)


def test_frequency_skips_start_up():
    t, v = clock(1.0e9, 20 * NS, start_period=3 * NS)
    assert vco.clock_frequency(t, v, VDD) == pytest.approx(1.0e9, rel=1e-3)


def test_frequency_raises_on_too_few_cycles():
    t, v = clock(1.0e9, 8 * NS)
    with pytest.raises(ValueError, match="rising edges"):
        vco.clock_frequency(t, v, VDD)


def test_frequency_raises_on_small_swing():
    t, v = clock(1.0e9, 20 * NS)
    with pytest.raises(ValueError, match="full swing"):
        vco.clock_frequency(t, 0.3 + 0.6 * v, VDD)


def test_frequency_raises_on_drift():
    t = np.arange(0.0, 30 * NS, 5e-12)
    phase = 1.0e9 * t + 0.02e18 * t ** 2
    v = np.where(phase % 1.0 >= 0.5, VDD, 0.0)
    with pytest.raises(ValueError, match="not settled"):
        vco.clock_frequency(t, v, VDD)


def test_frequency_raises_on_garbled_input():
    t, v = clock(1.0e9, 20 * NS)
    v = v.copy()
    v[100] = np.nan
    with pytest.raises(ValueError):
        vco.clock_frequency(t, v, VDD)
    with pytest.raises(ValueError):
        vco.clock_frequency(t[:-5], v, VDD)


# band_range and overlap_pct

def test_range_picks_extremes_in_either_order():
    f_low = [0.9, 0.6, 0.75]
    f_high = [1.1, 0.7, 1.3]
    assert vco.band_range(f_low, f_high) == (0.6, 1.3)
    assert vco.band_range(f_low[::-1], f_high[::-1]) == (0.6, 1.3)


def test_range_raises_on_missing_value():
    with pytest.raises(ValueError):
        vco.band_range([0.9, np.nan], [1.1, 1.0])
    with pytest.raises(ValueError):
        vco.band_range([0.9, 0.8], [1.1])
    with pytest.raises(ValueError):
        vco.band_range([0.9, 0.0], [1.1, 1.0])


def test_overlap_known_answer():
    # code 1 is slower and reaches 1.1 against code 0's low end of 1.0
    overlaps = vco.overlap_pct([1.0, 0.9], [1.2, 1.1])
    assert overlaps == pytest.approx([10.0])


def test_overlap_sign_shows_a_gap():
    overlaps = vco.overlap_pct([1.0, 0.8], [1.2, 0.95])
    assert overlaps == pytest.approx([-5.0])


def test_worst_overlap_at_either_end():
    f_low = np.array([1.00, 0.95, 0.90, 0.86])
    f_high = np.array([1.15, 1.08, 1.00, 0.99])
    assert vco.overlap_pct(f_low, f_high) == pytest.approx([8.0, 5.263158, 10.0], rel=1e-6)
    assert vco.worst_overlap(f_low, f_high) == pytest.approx((5.263158, 1), rel=1e-6)
    assert vco.worst_overlap([1.00, 0.95, 0.90], [1.20, 1.02, 1.05]) == pytest.approx((2.0, 0))
    assert vco.worst_overlap([1.00, 0.95, 0.90], [1.20, 1.12, 0.97]) == pytest.approx((2.105263, 1), rel=1e-6)


def test_overlap_raises_on_bad_input():
    with pytest.raises(ValueError):
        vco.overlap_pct([1.0], [1.2])
    with pytest.raises(ValueError):
        vco.overlap_pct([1.0, "x"], [1.2, 1.1])


def test_code_steps_show_a_reversal():
    steps = vco.code_steps_pct([1.05, 1.00, 1.01, 0.96])
    assert steps == pytest.approx([5.0, -0.990099, 5.208333], rel=1e-5)
    assert np.argmin(steps) == 1


def test_code_steps_raise_on_missing_value():
    with pytest.raises(ValueError):
        vco.code_steps_pct([1.0, np.nan, 0.9])
    with pytest.raises(ValueError):
        vco.code_steps_pct([1.0])


# nearest_code and gain_and_crossing

def test_nearest_code_in_either_order():
    assert vco.nearest_code([7, 8, 9], [1.04e9, 1.01e9, 0.97e9]) == 8
    assert vco.nearest_code([9, 8, 7], [0.97e9, 1.01e9, 1.04e9]) == 8


def test_nearest_code_raises_on_mismatch():
    with pytest.raises(ValueError):
        vco.nearest_code([7, 8], [1.0e9])


def test_gain_and_crossing_known_answer():
    vctrl = np.array([0.45, 0.8, 0.9, 1.0, 1.35])
    frequencies = 1.0e9 + 150e6 * (vctrl - 0.95)
    gain, crossing = vco.gain_and_crossing(vctrl, frequencies, 0.9)
    assert gain == pytest.approx(150e6)
    assert crossing == pytest.approx(0.95)


def test_crossing_interpolates():
    vctrl = np.array([0.45, 0.8, 0.9, 1.0, 1.35])
    frequencies = np.array([0.90, 0.96, 0.98, 1.00, 1.06]) * 1e9
    gain, crossing = vco.gain_and_crossing(vctrl, frequencies, 0.9)
    assert gain == pytest.approx(0.2e9)
    assert crossing == pytest.approx(1.0)
    gain, crossing = vco.gain_and_crossing(vctrl, frequencies, 0.9, target=0.99e9)
    assert crossing == pytest.approx(0.95)


def test_gain_raises_on_falling_or_unreached():
    vctrl = np.array([0.45, 0.8, 0.9, 1.0, 1.35])
    with pytest.raises(ValueError, match="rise"):
        vco.gain_and_crossing(vctrl, np.array([1.06, 1.0, 0.98, 0.96, 0.9]) * 1e9, 0.9)
    with pytest.raises(ValueError, match="outside"):
        vco.gain_and_crossing(vctrl, np.array([1.1, 1.12, 1.13, 1.14, 1.2]) * 1e9, 0.9)
    with pytest.raises(ValueError, match="interior"):
        vco.gain_and_crossing(vctrl, np.array([0.9, 0.96, 0.98, 1.0, 1.06]) * 1e9, 0.85)


def test_slow_corner_window():
    assert vco.window("ss", 1.71) == (0.45, 1.26)
    assert vco.window("tt", 1.8) == pytest.approx((0.45, 1.35))


# scale_wires

NETLIST = """* cells
.subckt bias enable out vdd vss
cwout out vss 2f
.ends bias
.subckt vco vctrl clk vdd vss
Xn clk vctrl vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
cwo1 o1 vss 5.5f
CWclk clk vss 0.003p
cwvctrl vctrl vss 2f
.ends vco
"""


def wire_values(text, cell):
    values, inside = {}, False
    for line in text.splitlines():
        words = line.split()
        if words[:2] == [".subckt", cell]:
            inside = True
        elif words[:1] == [".ends"]:
            inside = False
        elif inside and words and words[0].lower().startswith("cw"):
            values[words[0]] = words[3]
    return values


def test_scale_wires_known_answer():
    print("scale_wires: vco doubled, bias untouched")
    text = vco.scale_wires(NETLIST, "vco", 2.0)
    assert wire_values(text, "vco") == {"cwo1": "11f", "CWclk": "0.006p", "cwvctrl": "4f"}
    assert wire_values(text, "bias") == {"cwout": "2f"}
    assert "Xn clk vctrl vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15" in text


def test_scale_wires_halves():
    text = vco.scale_wires(NETLIST, "vco", 0.5)
    assert wire_values(text, "vco")["cwo1"] == "2.75f"


def test_scale_wires_raises_on_missing_cell():
    with pytest.raises(ValueError, match="not found"):
        vco.scale_wires(NETLIST, "ring", 2.0)
    with pytest.raises(ValueError, match="no wire"):
        vco.scale_wires(".subckt vco a vss\nXn a a vss vss nfet\n.ends vco\n", "vco", 2.0)


def test_scale_wires_raises_on_garbled_value():
    with pytest.raises(ValueError, match="not understood"):
        vco.scale_wires(NETLIST.replace("5.5f", "{cwire}"), "vco", 2.0)
    with pytest.raises(ValueError, match="not positive"):
        vco.scale_wires(NETLIST, "vco", 0.0)


def test_scale_cells_doubles_the_bias_estimates():
    print("scale_cells: every estimate of ring_bias, nothing else")
    text = "\n".join(path.read_text() for path in environment.schematics(["bias", "vco"]))
    scaled, cells = vco.scale_cells(text, vco.WIRE_CELLS, 2.0)
    assert cells == ["ring_bias"]
    before, after = wire_values(text, "ring_bias"), wire_values(scaled, "ring_bias")
    assert len(before) > 5 and before.keys() == after.keys()
    for name, value in before.items():
        assert float(after[name][:-1]) == pytest.approx(2 * float(value[:-1]))
    assert wire_values(scaled, "bias") == wire_values(text, "bias")
    assert [line for line in scaled.splitlines() if not line.lower().startswith("cw")] == \
        [line for line in text.splitlines() if not line.lower().startswith("cw")]


def test_scale_cells_fails_with_no_estimates():
    bias = ".subckt ring_bias a vss\ncwa a vss 2f\n.ends ring_bias\n"
    scaled, cells = vco.scale_cells(bias, vco.WIRE_CELLS, 2.0)
    assert cells == ["ring_bias"] and wire_values(scaled, "ring_bias") == {"cwa": "4f"}
    with pytest.raises(ValueError, match="none of ring_bias"):
        vco.scale_cells(bias.replace("cwa a vss 2f\n", ""), vco.WIRE_CELLS, 2.0)
    with pytest.raises(ValueError, match="not found"):
        vco.scale_cells(".subckt ring a vss\n.ends ring\n", vco.WIRE_CELLS, 2.0)


# scale_substrate

EXTRACTED = """* ring, extracted by Magic
.subckt ring o1 o2 vdd vss
X0 o1 o2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
Cw0 o1 o2 1e-15
Cw1 o1 vss 2e-15
Cw2 vss o2 4e-15
Cw3 o1 vdd 3e-15
.ends ring
.subckt ring_bias a vss
cwa a vss 2f
.ends ring_bias
"""


def test_scale_substrate_scales_only_capacitance_to_vss():
    print("scale_substrate: the extracted ring's capacitors to vss by 1.3, coupling and vdd untouched")
    lines = vco.scale_substrate(EXTRACTED, "ring", 1.3).splitlines()
    assert "Cw0 o1 o2 1e-15" in lines and "Cw3 o1 vdd 3e-15" in lines
    assert "Cw1 o1 vss 2.6e-15" in lines and "Cw2 vss o2 5.2e-15" in lines
    assert "cwa a vss 2f" in lines


def test_scale_substrate_refuses_what_it_cannot_read():
    with pytest.raises(ValueError, match="no capacitor to vss"):
        vco.scale_substrate(EXTRACTED.replace("vss o2", "o1 o2").replace("o1 vss", "o1 o2"), "ring", 1.3)
    with pytest.raises(ValueError, match="not understood"):
        vco.scale_substrate(EXTRACTED.replace("2e-15", "{c}"), "ring", 1.3)
    with pytest.raises(ValueError, match="not found"):
        vco.scale_substrate(EXTRACTED, "vco", 1.3)
    with pytest.raises(ValueError, match="not positive"):
        vco.scale_substrate(EXTRACTED, "ring", 0)


# deck

def test_every_point_probes_its_own_period(monkeypatch, tmp_path):
    print("deck: a probe before every point, however the codes jump")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    header, cells = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text(".include sky130_fd_sc_hd.spice\n")
    cells.write_text("")
    points = [(0, 0.45), (31, 0.45), (7, 0.45), (8, 0.45), (8, 1.35)]
    lines = vco.deck(header, cells, VDD, points).splitlines()
    runs = [index for index, line in enumerate(lines) if line.startswith("tran ")]
    probes = [index + 1 for index, line in enumerate(lines) if line.startswith("alter vvctrl")]
    assert len(runs) == 2 * len(points) and len(probes) == len(points)
    for point, start in enumerate(probes):
        assert lines[start - 1] == f"alter vvctrl dc = {points[point][1]:g}"
        assert lines[start] == "let period = period * 4"
        assert lines[start + 1:].index("let period = $period_kept") < lines[start + 1:].index(
            f"wrdata point{point}.txt v(clk) i(vvdd)")
    assert sum(line == "quit" for line in lines) == len(points) + 1


# follow_points

def write_point(folder, index, frequency, stop, step=5e-12):
    t, v = clock(frequency, stop, step=step)
    t = np.append(t, stop)
    v = np.append(v, v[-1])
    np.savetxt(folder / f"point{index}.txt", np.column_stack([t, v, np.full(t.size, -5e-4)]))


def follow(folder, lines):
    seen = []

    def on_point(index, data):
        seen.append(index)
        return vco.clock_frequency(data[:, 0], data[:, 1], VDD)

    return vco.follow_points([line + "\n" for line in lines], folder, on_point), seen


def test_follow_points_passes_whole_points(tmp_path):
    print("follow_points: two points reach their stop times")
    write_point(tmp_path, 0, 1.0e9, 10.5 * NS)
    write_point(tmp_path, 1, 0.8e9, 13.1 * NS)
    frequencies, seen = follow(tmp_path, ["Circuit: * VCO bench",
                                          "point 0 done 1.9e-11 1.05e-08",
                                          "probed = 1.22e-09", "point 1 done 2.3e-11 1.31e-08"])
    assert frequencies == pytest.approx([1.0e9, 0.8e9], rel=1e-3)
    assert seen == [0, 1]


def test_follow_points_fails_an_aborted_log(tmp_path):
    print("follow_points: ngspice aborted the second point's run")
    write_point(tmp_path, 0, 1.0e9, 10.5 * NS)
    write_point(tmp_path, 1, 0.8e9, 13.1 * NS)
    for line in ("doAnalyses: TRAN:  Timestep too small; time = 6.2e-09, timestep = 1.25e-22",
                 "tran simulation(s) aborted", "Error: measure  probed  trig(TARG) : out of interval"):
        with pytest.raises(ValueError, match="stopped short"):
            follow(tmp_path, ["point 0 done 1.9e-11 1.05e-08", line, "point 1 done 2.3e-11 1.31e-08"])


def test_follow_points_fails_a_short_data_file(tmp_path):
    print("follow_points: the second point's data end at 9 of 13.1 ns")
    write_point(tmp_path, 0, 1.0e9, 10.5 * NS)
    write_point(tmp_path, 1, 0.8e9, 9.0 * NS)
    with pytest.raises(ValueError, match="before the run's stop"):
        follow(tmp_path, ["point 0 done 1.9e-11 1.05e-08", "point 1 done 2.3e-11 1.31e-08"])


def test_follow_points_fails_a_lost_probe_or_a_coarse_step(tmp_path):
    write_point(tmp_path, 0, 1.0e9, 10.5 * NS)
    with pytest.raises(ValueError, match="probe found no period"):
        follow(tmp_path, ["point 0 probe found no period"])
    with pytest.raises(ValueError, match="exceeds 1/50"):
        follow(tmp_path, ["point 0 done 2.1e-11 1.05e-08"])
    with pytest.raises(ValueError, match="after 0 points"):
        follow(tmp_path, ["point 1 done 1.9e-11 1.05e-08"])


def test_finished_point_reads_only_done_lines():
    assert vco.finished_point("point 3 done 1.2E-11 7.5E-09") == (3, 1.2e-11, 7.5e-09)
    assert vco.finished_point("point 3 probe found no period") is None
    with pytest.raises(ValueError, match="cannot read"):
        vco.finished_point("point 3 done 1.2E-11 abc")
