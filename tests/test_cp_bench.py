"""Measurement code of the pump current bench."""

import re
import subprocess
from pathlib import Path

import pytest

import cp
from characterise import pump

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.8


def packet_lines(charges=None, idle=1e-9):
    """Packet train lines for {(level, direction): charge a packet into vctrl}, idle current added."""
    if charges is None:
        charges = PACKETS
    lines = []
    for (level, direction), charge in charges.items():
        start, stop = pump.train_window(direction)
        integral = charge * pump.PACKETS + idle * (stop - start)
        lines += ["No. of Data Rows : 4200", f"fll {level} {direction} {integral:.6E} {idle:.6E}"]
    return lines


def leak_lines(leakage=None):
    """Held pump lines for {level: current into vctrl}."""
    if leakage is None:
        leakage = LEAKAGE
    lines = []
    for level, current in leakage.items():
        lines += [f"leak {level} {current:.6E}", "No. of Data Rows : 1"]
    return lines


def echo_lines(currents, bias=20e-6, charges=None, leakage=None):
    """Deck output for {(level, direction): current into vctrl}, with ngspice chatter between."""
    lines = ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"]
    for (level, direction), current in currents.items():
        lines += [f"pump {level} {direction} {current:.6E}", f"bias {level} {direction} {bias:.6E}",
                  "No. of Data Rows : 1"]
    lines += packet_lines(charges)
    lines += leak_lines(leakage)
    return "\n".join(lines) + "\n"


def pump_states(pairs):
    """Currents into vctrl from {level: (up magnitude, down magnitude)}."""
    found = {}
    for level, (up, down) in pairs.items():
        found[(level, "up")] = up
        found[(level, "down")] = -down
    return found


BALANCED = {"low": (70e-6, 67e-6), "mid": (72e-6, 68e-6), "high": (69e-6, 70e-6)}
PACKETS = {("low", "up"): 42e-15, ("low", "down"): -40e-15,
           ("high", "up"): 41e-15, ("high", "down"): -43e-15}
LEAKAGE = {"low": 215e-9, "mid": 84e-9, "high": -29e-9}


# Mismatch of one pair

def test_equal_currents_have_no_mismatch():
    assert cp.mismatch_pct(70e-6, 70e-6) == 0.0


def test_mismatch_is_the_difference_over_the_mean():
    print("72 and 68 uA differ by 4 uA on a 70 uA mean")
    assert cp.mismatch_pct(72e-6, 68e-6) == pytest.approx(100 * 4 / 70, rel=1e-9)


def test_mismatch_is_the_same_in_both_orders():
    assert cp.mismatch_pct(68e-6, 72e-6) == pytest.approx(cp.mismatch_pct(72e-6, 68e-6), rel=1e-12)


def test_mismatch_of_a_factor_of_two():
    assert cp.mismatch_pct(2e-6, 1e-6) == pytest.approx(100 / 1.5, rel=1e-9)


@pytest.mark.parametrize("up, down", [(0.0, 70e-6), (70e-6, -70e-6), (float("nan"), 70e-6),
                                      (70e-6, float("inf")), (None, 70e-6), ("70u", 70e-6),
                                      (True, 70e-6)])
def test_mismatch_rejects_a_bad_current(up, down):
    with pytest.raises(ValueError):
        cp.mismatch_pct(up, down)


# Deck output

def test_parse_reads_every_state():
    found = cp.parse(echo_lines(pump_states(BALANCED)))
    assert found[("mid", "up")] == pytest.approx(72e-6)
    assert found[("mid", "down")] == pytest.approx(-68e-6)
    assert len(found) == 6


def test_parse_fails_on_a_missing_state():
    states = pump_states(BALANCED)
    del states[("high", "down")]
    with pytest.raises(ValueError, match="missing"):
        cp.parse(echo_lines(states))


def test_parse_fails_on_no_output():
    with pytest.raises(ValueError, match="missing"):
        cp.parse("")


@pytest.mark.parametrize("line", ["pump mid up current", "pump mid up", "pump mid up 7e-05 extra",
                                  "pump middle up 7e-05", "pump mid sideways 7e-05", "pump mid up nan"])
def test_parse_fails_on_a_garbled_line(line):
    text = echo_lines(pump_states(BALANCED)).replace("pump mid up 7.200000E-05", line)
    with pytest.raises(ValueError):
        cp.parse(text)


def test_parse_fails_on_a_repeated_state():
    text = echo_lines(pump_states(BALANCED)) + "pump mid up 7.1E-05\n"
    with pytest.raises(ValueError, match="twice"):
        cp.parse(text)


def test_bias_current_is_the_least_over_the_states():
    text = echo_lines(pump_states(BALANCED)).replace("bias low up 2.000000E-05", "bias low up 1.9E-05")
    assert cp.bias_current(text) == pytest.approx(19e-6)


@pytest.mark.parametrize("change", [("bias low up 2.000000E-05", ""),
                                    ("bias low up 2.000000E-05", "bias low up ibias")])
def test_bias_current_fails_on_a_missing_or_garbled_line(change):
    text = echo_lines(pump_states(BALANCED)).replace(*change)
    with pytest.raises(ValueError):
        cp.bias_current(text)


# Figures

def test_currents_take_magnitudes_from_the_signs():
    pairs = cp.currents(pump_states(BALANCED))
    assert pairs["mid"] == pytest.approx((72e-6, 68e-6))


@pytest.mark.parametrize("swap", ["up", "down"])
def test_currents_fail_on_a_swapped_direction(swap):
    states = pump_states(BALANCED)
    states[("low", swap)] = -states[("low", swap)]
    with pytest.raises(ValueError, match="swapped"):
        cp.currents(states)


def test_figures_of_known_currents():
    results, worst = cp.figures(pump_states(BALANCED))
    print(f"worst at {worst}: {results['mismatch_window_pct']:.3f} %")
    assert results["mismatch_pct"] == pytest.approx(100 * 4 / 70)
    assert results["i_up_ua"] == pytest.approx(72.0)
    assert results["i_down_ua"] == pytest.approx(68.0)
    assert results["mismatch_low_pct"] == pytest.approx(100 * 3 / 68.5)
    assert results["i_up_low_ua"] == pytest.approx(70.0)
    assert results["i_down_low_ua"] == pytest.approx(67.0)
    assert results["mismatch_high_pct"] == pytest.approx(100 * 1 / 69.5)
    assert results["i_up_high_ua"] == pytest.approx(69.0)
    assert results["i_down_high_ua"] == pytest.approx(70.0)
    assert worst == "mid"
    assert results["mismatch_window_pct"] == pytest.approx(results["mismatch_pct"])


def test_worst_level_in_both_orders():
    low_worst = {"low": (75e-6, 65e-6), "mid": (70e-6, 69e-6), "high": (69e-6, 71e-6)}
    high_worst = {"low": (69e-6, 71e-6), "mid": (70e-6, 69e-6), "high": (65e-6, 75e-6)}
    for pairs, expected in ((low_worst, "low"), (high_worst, "high")):
        results, worst = cp.figures(pump_states(pairs))
        assert worst == expected
        assert results["mismatch_window_pct"] == pytest.approx(100 * 10 / 70)


def test_worst_level_of_nothing_fails():
    with pytest.raises(ValueError):
        cp.worst_level({})


# Deck

def test_levels_span_the_tuning_window():
    assert cp.levels(1.8) == pytest.approx({"low": 0.45, "mid": 0.9, "high": 1.35})
    assert cp.levels(1.71)["high"] == pytest.approx(1.26)


def test_deck_runs_nine_points_at_the_three_levels():
    text = cp.deck(Path("header.spice"), Path("cells.spice"), "", VDD)
    assert text.startswith("* ")
    assert "set num_threads=1" in text
    assert re.findall(r"(?m)^alter vvctrl dc = (\S+)$", text) == ["0.45", "0.9", "1.35",
                                                                  "0.450000", "1.350000",
                                                                  "0.45", "0.9", "1.35"]
    assert len(re.findall(r"(?m)^op$", text)) == 9
    assert len(re.findall(r"(?m)^tran ", text)) == 2
    assert len(re.findall(r"(?m)^destroy all$", text)) == 11
    assert "trim0 trim1" in text and "Vtrim0_source trim0_source 0 0" in text


def test_deck_runs_the_packet_trains_with_the_main_pump_held():
    print("deck: fll_up and fll_down trains through kit buffers, hold high before the transients")
    text = cp.deck(Path("header.spice"), Path("cells.spice"), "", VDD)
    control = text[text.index(".control"):]
    assert control.index("alter vhold_source dc = 1.8") < control.index("tran ")
    assert control.index("option method=gear") < control.index("tran ")
    for direction in ("up", "down"):
        source = re.search(rf"(?m)^Vfll_{direction}_source fll_{direction}_source 0 dc 0 pwl\((.*)\)$",
                           text).group(1).split()
        levels = [float(value) for value in source[1::2]]
        assert levels.count(VDD) == 2 * pump.PACKETS
        assert re.search(rf"(?m)^Xbuf_fll_{direction} fll_{direction}_source vss vss vbench vbench "
                         rf"fll_{direction} sky130_fd_sc_hd__buf_2$", text)
    assert len(re.findall(r"(?m)^echo fll (low|high) (up|down) ", text)) == 4


def test_deck_reads_the_held_leakage_last_with_the_fallback_idle():
    print("deck: three held points after the packet trains, hold high and every pump input idle")
    text = cp.deck(Path("header.spice"), Path("cells.spice"), "", VDD)
    control = text[text.index(".control"):]
    held = control[control.rindex("tran "):]
    held = held[held.index("destroy all"):]
    for pin, level in (("up", 0), ("up_b", VDD), ("down", 0), ("down_b", VDD), ("hold", VDD)):
        assert f"alter v{pin}_source dc = {level:g}" in held
    assert "preset_source" not in held and "fll_" not in held
    assert "Vpreset_source preset_source 0 0" in text
    assert re.findall(r"(?m)^echo leak (\w+) \$&leak$", held) == ["low", "mid", "high"]
    assert held.index("echo leak high") < held.index("quit")
    assert control.index("echo pump high down") < control.index("echo fll low up") < control.index("echo leak low")


def test_packet_buffers_come_after_the_held_instances():
    print("deck: the new instances stand last, so the mismatch draws of the others keep their order")
    text = cp.deck(Path("header.spice"), Path("cells.spice"), "", VDD)
    instances = re.findall(r"(?m)^X(\w+)", text)
    assert instances[-2:] == ["buf_fll_up", "buf_fll_down"]
    pump_cell = (ROOT / "circuits" / "charge_pump.spice").read_text()
    devices = re.findall(r"(?m)^X(\w+)", pump_cell)
    fallback = [index for index, name in enumerate(devices) if name.startswith(("fup", "fdn", "pfup", "nfdn",
                                                                                "pfll", "nfll"))]
    assert fallback == list(range(len(devices) - len(fallback), len(devices)))


def test_deck_instances_match_the_cell_ports():
    text = cp.deck(Path("header.spice"), Path("cells.spice"), "", VDD)
    for cell, instance in (("charge_pump", "Xcp"), ("bias", "Xbias")):
        source = (ROOT / "circuits" / f"{cell}.spice").read_text()
        ports = re.search(rf"(?m)^\.subckt\s+{cell}\s+(.*)$", source).group(1).split()
        line = re.search(rf"(?m)^{instance}\s+(.*)$", text).group(1).split()
        assert line[-1] == cell
        assert len(line) - 1 == len(ports), f"{instance} has {len(line) - 1} nodes, {cell} {len(ports)} ports"


# Simulator failures

def fake_run(returncode, stdout):
    def run(*arguments, **options):
        return subprocess.CompletedProcess(arguments, returncode, stdout=stdout, stderr="")
    return run


@pytest.mark.parametrize("returncode, output", [
    (1, echo_lines(pump_states(BALANCED))),
    (0, "Error: no such vector i(vvctrl)\n" + echo_lines(pump_states(BALANCED))),
    (0, "op simulation(s) aborted\n"),
])
def test_simulate_fails_on_a_failed_run(tmp_path, monkeypatch, returncode, output):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n.include sky130_fd_sc_hd.spice\n")
    netlist.write_text("* cells\n")
    monkeypatch.setattr(subprocess, "run", fake_run(returncode, output))
    with pytest.raises(RuntimeError):
        cp.simulate(header, netlist, tmp_path, VDD)


def test_simulate_returns_a_clean_output(tmp_path, monkeypatch):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n.include sky130_fd_sc_hd.spice\n")
    netlist.write_text("* cells\n")
    output = echo_lines(pump_states(BALANCED))
    monkeypatch.setattr(subprocess, "run", fake_run(0, output))
    assert cp.simulate(header, netlist, tmp_path, VDD) == output
    assert (tmp_path / "cp.spice").is_file()


# Packet trains

def test_packet_figures_take_off_the_idle_current():
    print("packets: 42, 40, 41 and 43 fC a packet, with 1 nA idle taken off")
    charges = cp.packet_figures("\n".join(packet_lines(idle=1e-9)))
    assert charges == pytest.approx({"fll_charge_up_low_fc": 42.0, "fll_charge_up_high_fc": 41.0,
                                     "fll_charge_down_low_fc": 40.0, "fll_charge_down_high_fc": 43.0},
                                    rel=1e-6)


@pytest.mark.parametrize("missing", sorted(PACKETS))
def test_packet_figures_fail_on_a_missing_train(missing):
    print(f"packets: no line for {missing}")
    charges = {key: value for key, value in PACKETS.items() if key != missing}
    with pytest.raises(ValueError, match="missing"):
        cp.packet_figures("\n".join(packet_lines(charges)))


@pytest.mark.parametrize("line", ["fll low up", "fll low up 3.3E-13", "fll low up 3.3E-13 1E-9 extra",
                                  "fll middle up 3.3E-13 1E-9", "fll low sideways 3.3E-13 1E-9",
                                  "fll low up nan 1E-9", "fll low up 3.3E-13 charge"])
def test_packet_figures_fail_on_a_garbled_line(line):
    lines = packet_lines()
    lines[1] = line
    with pytest.raises(ValueError):
        cp.packet_figures("\n".join(lines))


def test_packet_figures_fail_on_a_repeated_train():
    lines = packet_lines() + packet_lines({("high", "up"): 41e-15})
    with pytest.raises(ValueError, match="twice"):
        cp.packet_figures("\n".join(lines))


@pytest.mark.parametrize("swap", sorted(PACKETS))
def test_packet_figures_fail_on_a_swapped_or_dead_train(swap):
    print(f"packets: {swap} reversed, then dead")
    for value in (-PACKETS[swap], 0.0):
        with pytest.raises(ValueError, match="swapped or dead"):
            cp.packet_figures("\n".join(packet_lines({**PACKETS, swap: value})))


def test_packet_windows_hold_their_trains():
    print("windows: each train inside its own window, the idle window before both")
    idle_start, idle_stop = pump.idle_window()
    up, down = pump.train_window("up"), pump.train_window("down")
    assert 0 < idle_start < idle_stop <= up[0] < pump.train_start("up")
    assert up[1] <= down[0] < pump.train_start("down")
    last_up = pump.train_start("up") + (pump.PACKETS - 1) * pump.PACKET_PERIOD_S + pump.PACKET_S
    last_down = pump.train_start("down") + (pump.PACKETS - 1) * pump.PACKET_PERIOD_S + pump.PACKET_S
    assert last_up < up[1] and last_down < down[1] <= pump.train_stop()


# read_output

def test_read_output_passes_a_whole_log():
    print("read_output: six states, each with its pump and bias line, and three held points")
    found, ibias, charges, leakage = cp.read_output(echo_lines(pump_states(BALANCED), bias=21e-6))
    assert found[("mid", "up")] == pytest.approx(72e-6)
    assert ibias == pytest.approx(21e-6)
    assert charges["fll_charge_down_high_fc"] == pytest.approx(43.0, rel=1e-6)
    assert leakage == pytest.approx(LEAKAGE, rel=1e-6)


def test_read_output_fails_without_the_held_points():
    print("read_output: the log ends after the packet trains")
    without_leak = [line for line in echo_lines(pump_states(BALANCED)).splitlines()
                    if not line.startswith("leak ")]
    with pytest.raises(ValueError, match="held leakage missing"):
        cp.read_output("\n".join(without_leak) + "\n")


def test_read_output_fails_an_aborted_log():
    print("read_output: one operating point aborted, its old value still echoed")
    whole = echo_lines(pump_states(BALANCED))
    for line in ("op simulation(s) aborted", "Error: no such vector i(vvctrl)"):
        with pytest.raises(ValueError, match="stopped short"):
            cp.read_output(whole.replace("No. of Data Rows : 1", line, 1))


def test_read_output_fails_a_missing_value():
    print("read_output: the log ends before the high level's down state")
    states = pump_states(BALANCED)
    del states[("high", "down")]
    with pytest.raises(ValueError, match="missing"):
        cp.read_output(echo_lines(states))
    without_bias = [line for line in echo_lines(pump_states(BALANCED)).splitlines()
                    if not line.startswith("bias high down")]
    with pytest.raises(ValueError, match="bias currents"):
        cp.read_output("\n".join(without_bias) + "\n")


def test_read_output_fails_without_the_packet_trains():
    print("read_output: the log ends after the operating points")
    without_trains = [line for line in echo_lines(pump_states(BALANCED)).splitlines()
                      if not line.startswith("fll ")]
    with pytest.raises(ValueError, match="packet trains missing"):
        cp.read_output("\n".join(without_trains) + "\n")


# Held leakage

def test_leakage_reads_each_level_with_its_sign():
    print("leak: 215 nA in at the low level, 29 nA out at the high level")
    leakage = cp.parse_leakage("\n".join(leak_lines()))
    assert leakage == pytest.approx(LEAKAGE, rel=1e-6)


def test_leak_figures_take_the_largest_magnitude():
    for leakage, largest in ((LEAKAGE, 215.0), ({"low": 1e-9, "mid": -2e-9, "high": -30e-9}, 30.0),
                             ({"low": 0.0, "mid": 0.0, "high": 0.0}, 0.0)):
        results = cp.leak_figures(leakage)
        print(f"leak: {leakage} gives {results['hold_leak_na']:.3f} nA")
        assert results["hold_leak_na"] == pytest.approx(largest)
        assert results["hold_leak_na"] >= 0
        for level in cp.LEVELS:
            assert results[f"hold_leak_{level}_na"] == pytest.approx(leakage[level] * 1e9)


@pytest.mark.parametrize("missing", ["low", "mid", "high"])
def test_leakage_fails_on_a_missing_level(missing):
    leakage = {level: value for level, value in LEAKAGE.items() if level != missing}
    with pytest.raises(ValueError, match=f"missing at {missing}"):
        cp.parse_leakage("\n".join(leak_lines(leakage)))


@pytest.mark.parametrize("line", ["leak mid", "leak mid 8.4E-08 extra", "leak middle 8.4E-08",
                                  "leak mid current", "leak mid nan", "leak mid inf"])
def test_leakage_fails_on_a_garbled_line(line):
    lines = leak_lines()
    lines[2] = line
    with pytest.raises(ValueError):
        cp.parse_leakage("\n".join(lines))


def test_leakage_fails_on_a_repeated_level():
    lines = leak_lines() + leak_lines({"mid": 80e-9})
    with pytest.raises(ValueError, match="twice"):
        cp.parse_leakage("\n".join(lines))


def test_simulate_fails_on_an_operating_point_from_a_transient(tmp_path, monkeypatch):
    print("simulate: an operating point that fell back to a transient is a failure")
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n.include sky130_fd_sc_hd.spice\n")
    netlist.write_text("* cells\n")
    notes = "Note: Transient op started\nNote: Transient op finished successfully\n"
    output = echo_lines(pump_states(BALANCED)) + notes
    monkeypatch.setattr(subprocess, "run", fake_run(0, output))
    with pytest.raises(RuntimeError, match="Transient op"):
        cp.simulate(header, netlist, tmp_path, VDD)
