"""Measurement code of the fallback bench."""

import numpy as np
import pytest

import fll

VDD = 1.8
TARGET = 1e9
STEP = 10e-12


# Synthetic columns

def square(frequency, t):
    return np.where(np.sin(2 * np.pi * frequency * t) > 0, VDD, 0.0)


def pulse(t, pairs):
    """A pin high between each (rise, fall) pair."""
    v = np.zeros_like(t)
    for rise, fall in pairs:
        v[(t >= rise) & (t < fall)] = VDD
    return v


def columns(up=(), down=(), stop=400e-9, code=9, trim=2):
    t = np.arange(0.0, stop, STEP)
    named = {"t": t, "fb": square(100e6, t), "clk": square(1e9, t),
             "fll_up": pulse(t, up), "fll_down": pulse(t, down), "vctrl": np.full_like(t, 0.9),
             "hold": np.full_like(t, VDD), "preset": np.zeros_like(t),
             "ref_lost": np.zeros_like(t), "logic_preset": np.zeros_like(t),
             "logic_enable": np.full_like(t, VDD), "logic_five": np.full_like(t, VDD)}
    for bit in range(5):
        named[f"logic_band{bit}"] = np.full_like(t, VDD * ((code >> bit) & 1))
    for bit in range(2):
        named[f"logic_trim{bit}"] = np.full_like(t, VDD * ((trim >> bit) & 1))
    return named


# Loaded error

def test_loaded_error_reads_the_window_count():
    error = fll.loaded_error(TARGET * (1 + 2 / 256), TARGET)
    print(f"ring two counts fast loads {error:+d}")
    assert error == 2
    assert fll.loaded_error(TARGET * (1 - 1 / 256), TARGET) == -1


def test_loaded_error_is_clipped():
    assert fll.loaded_error(TARGET * 1.1, TARGET) == fll.LOADED_LIMIT
    assert fll.loaded_error(TARGET * 0.9, TARGET) == -fll.LOADED_LIMIT


def test_exact_ring_still_loads_an_error():
    assert fll.loaded_error(TARGET * (1 + 0.2 / 256), TARGET) == fll.LOADED_WHEN_EXACT


# Model step

def test_model_step_from_the_packet_charge():
    # 8 edges of a 100 MHz divided clock are 80 ns, 4 uA of it 320 fC, 16 mV on 20 pF
    step = fll.model_step(250e6, 4e-6, 8, 10, 1e9, 20e-12, "down")
    print(f"model step {step / 1e6:+.3f} MHz")
    assert step == pytest.approx(-4e6, rel=1e-9)


def test_model_step_sign_and_scale():
    down = fll.model_step(250e6, 4e-6, 8, 10, 1e9, 20e-12, "down")
    up = fll.model_step(250e6, 4e-6, 8, 10, 1e9, 20e-12, "up")
    longer = fll.model_step(250e6, 4e-6, 16, 10, 1e9, 20e-12, "up")
    assert up == pytest.approx(-down)
    assert longer == pytest.approx(2 * up)


# Packet

def test_one_packet_is_found():
    named = columns(down=[(100e-9, 180e-9)])
    start, stop = fll.packet(named, VDD, "down")
    edges = fll.packet_edges(named, VDD, start, stop)
    print(f"packet {start * 1e9:.2f} to {stop * 1e9:.2f} ns over {edges} divided edges")
    assert start == pytest.approx(100e-9, abs=2 * STEP)
    assert stop == pytest.approx(180e-9, abs=2 * STEP)
    assert edges == 8


def test_two_packets_fail():
    named = columns(up=[(100e-9, 140e-9), (200e-9, 240e-9)])
    with pytest.raises(ValueError, match="expected one packet"):
        fll.packet(named, VDD, "up")


def test_rising_opposite_pin_fails():
    named = columns(down=[(100e-9, 180e-9)], up=[(250e-9, 251e-9)])
    with pytest.raises(ValueError, match="fll_up rose"):
        fll.packet(named, VDD, "down")


def test_packet_that_never_ends_fails():
    named = columns(up=[(100e-9, 1.0)])
    with pytest.raises(ValueError):
        fll.packet(named, VDD, "up")


def test_no_packet_fails():
    with pytest.raises(ValueError):
        fll.packet(columns(), VDD, "down")


# Ring windows

def test_mean_frequency_and_drift_of_a_steady_ring():
    named = columns()
    edges = fll.measure.rising_edges(named["t"], named["clk"], VDD / 2)
    frequency = fll.mean_frequency(edges, 100e-9, 140e-9, "before")
    drift = fll.window_drift(edges, 100e-9, 140e-9, "before")
    print(f"ring {frequency / 1e9:.6f} GHz, drift {drift / 1e6:+.4f} MHz")
    assert frequency == pytest.approx(1e9, rel=1e-4)
    assert abs(drift) < 1e5


def test_short_window_fails():
    named = columns()
    edges = fll.measure.rising_edges(named["t"], named["clk"], VDD / 2)
    with pytest.raises(ValueError, match="need 10"):
        fll.mean_frequency(edges, 100e-9, 105e-9, "after")


# Pin levels

def test_released_hold_fails():
    named = columns()
    named["hold"][named["t"] > 200e-9] = 0.0
    fll.check_levels(named, {"logic_preset": 0.0}, VDD, 0.0, "pins")
    with pytest.raises(ValueError, match="hold was low"):
        fll.check_levels(named, {"hold": VDD}, VDD, 1e-9, "pins")


def test_preset_before_the_start_is_allowed():
    named = columns()
    named["logic_preset"][named["t"] < 50e-9] = VDD
    fll.check_levels(named, {"logic_preset": 0.0}, VDD, 60e-9, "pins")
    with pytest.raises(ValueError, match="logic_preset was high"):
        fll.check_levels(named, {"logic_preset": 0.0}, VDD, 0.0, "pins")


def test_fallback_pins_pass():
    named = columns()
    named["logic_preset"][named["t"] < 50e-9] = VDD
    fll.check_pins(named, 9, 2, VDD, 60e-9, "run")


def test_logic_on_another_band_fails():
    named = columns(code=10)
    with pytest.raises(ValueError, match="logic_band"):
        fll.check_pins(named, 9, 2, VDD, 60e-9, "run")


def test_run_without_a_packet():
    fll.quiet(columns(), VDD)
    with pytest.raises(ValueError, match="fll_down rose"):
        fll.quiet(columns(down=[(100e-9, 120e-9)]), VDD)


def test_window_figures():
    named = columns()
    named["vctrl"][named["t"] > 200e-9] = 0.88
    figures = fll.window_figures(named, {"before": (100e-9, 140e-9), "after": (250e-9, 290e-9)},
                                 VDD)
    print(figures)
    assert figures["before"]["frequency"] == pytest.approx(1e9, rel=1e-4)
    assert figures["after"]["vctrl"] - figures["before"]["vctrl"] == pytest.approx(-0.02)


# Deck

def test_trim_pins_are_tied(tmp_path):
    path = tmp_path / "fallback.sp"
    path.write_text("".join(f"xlogic_buf_trim{bit} logic_trim{bit} 0 0 vbench vbench trim{bit} "
                            "sky130_fd_sc_hd__buf_2\n" for bit in range(2)) + ".end\n")
    fll.tie_trim((path, tmp_path / "fallback.dat"), 2, VDD)
    text = path.read_text()
    print(text)
    assert "trim0_spare sky130_fd_sc_hd__buf_2" in text
    assert "vtrim0_source trim0_source 0 dc 0.0000" in text
    assert "vtrim1_source trim1_source 0 dc 1.8000" in text
    assert "xbuf_trim1 trim1_source 0 0 vbench vbench trim1 sky130_fd_sc_hd__buf_2" in text


def test_trim_tie_needs_the_logic_buffers(tmp_path):
    path = tmp_path / "fallback.sp"
    path.write_text(".end\n")
    with pytest.raises(SystemExit):
        fll.tie_trim((path, tmp_path / "fallback.dat"), 1, VDD)
