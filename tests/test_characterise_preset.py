# Tests of the preset time constant

import math

import numpy as np
import pytest

from characterise import preset


def waveform(tau, start=5e-9, stop=400e-9, vmid=0.9, begin=0.45):
    t = np.linspace(0, stop, 8001)
    vctrl = np.where(t < start, begin, vmid + (begin - vmid) * np.exp(-(t - start) / tau))
    return t, vctrl, np.full_like(t, vmid)


@pytest.mark.parametrize("tau", [4e-9, 25e-9, 60e-9])
def test_time_constant_of_an_exponential(tau):
    print(f"time_constant: exponential of {tau * 1e9:g} ns")
    t, vctrl, vmid = waveform(tau)
    assert preset.time_constant(t, vctrl, vmid) == pytest.approx(tau, rel=1e-3)


def test_time_constant_from_above():
    t, vctrl, vmid = waveform(25e-9, begin=1.35)
    assert preset.time_constant(t, vctrl, vmid) == pytest.approx(25e-9, rel=1e-3)


def test_stalled_preset_fails():
    t, vctrl, vmid = waveform(25e-9)
    with pytest.raises(ValueError, match="still"):
        preset.time_constant(t, np.where(t > 100e-9, 0.8, vctrl), vmid)


def test_start_at_vmid_fails():
    t, vctrl, vmid = waveform(25e-9, begin=0.9)
    with pytest.raises(ValueError, match="too close"):
        preset.time_constant(t, vctrl, vmid)


def test_deck_holds_each_start(tmp_path):
    header, cells = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text(".lib sky130.lib.spice tt\n.include sky130_fd_sc_hd.spice\n")
    cells.write_text("")
    lines = preset.deck(header, cells, tmp_path / "preset", 1.8, (0.3, 1.5))
    text = "\n".join(lines)
    assert "v(vctrl0)=0.3000" in text and "v(xlf1.nr)=1.5000" in text
    assert "set num_threads=1" in text
    assert math.isclose(preset.STOP / preset.STEP, 3200)
