"""Static offset of the PFD and pump."""
import os
import shutil
import subprocess
from pathlib import Path

import numpy as np

import environment
import measure

ROOT = Path(__file__).resolve().parents[1]
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
COMBINED = PDK / "libs.tech" / "combined"
VDD = 1.89
T_REF = 10e-9
CYCLES = 8
SETTLE_CYCLES = 3
LAGS = (-40e-12, 0.0)
LOCK_VCTRL = 0.777
MAX_OFFSET = 20e-12



def test_simulator_and_kit_are_there():
    # Fail rather than skip, because a check that cannot run is no pass
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    assert COMBINED.is_dir(), f"kit models not found under {COMBINED}"


def header(folder):
    """Fast corner: 1.89 V, -40 C, low R and C."""
    continuous = COMBINED / "continuous"
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    for name in ("parameters_fet_ff", "parameters_res_low", "parameters_cap_low",
                 "models_global", "models_fet", "models_bjt", "models_diodes",
                 "models_resistors", "models_capacitors"):
        lines.append(f".include {continuous / name}.spice")
    lines += [f".include {COMBINED / 'corners' / 'ff.spice'}",
              f".include {COMBINED / 'corners' / 'ff' / 'specialized_cells.spice'}",
              f".include {COMBINED / 'rescap' / 'res_low__cap_low.spice'}",
              f".include {COMBINED / 'rescap' / 'res_low__cap_low__lin.spice'}",
              ".temp -40", f".param vdd={VDD}"]
    path = folder / "header.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def netlist(folder):
    """bias, pfd, charge_pump, and loop_filter with its capacitor node brought out."""
    parts = [(ROOT / "circuits" / f"{name}.spice").read_text()
             for name in ("bias", "pfd", "charge_pump")]
    filter_text = (ROOT / "circuits" / "loop_filter.spice").read_text()
    filter_text = filter_text.replace(".subckt loop_filter vctrl vss",
                                      ".subckt loop_filter_tap vctrl vss nr")
    parts.append(filter_text.replace(".ends loop_filter", ".ends loop_filter_tap"))
    path = folder / "cells.spice"
    path.write_text("\n".join(parts))
    return path


def deck(folder, header_path, netlist_path, lag):
    """ref and fb at a fixed lag, the filter's capacitor node held at the lock voltage."""
    edge = 60e-12
    start = T_REF / 2
    kit = environment.kit_cells(["sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__dfrtp_1",
                                 "sky130_fd_sc_hd__nand2_1"], header_path, netlist_path, folder)
    name = f"lag{lag * 1e12:+.0f}"
    lines = [
        "* PFD and pump at a fixed lag",
        f".include {header_path}",
        f".include {netlist_path}",
        kit,
        ".options method=trap",
        f"vvdd vdd 0 {VDD}",
        f"vref_source ref_source 0 pulse(0 {VDD} {start:g} {edge:g} {edge:g} "
        f"{T_REF / 2 - edge:g} {T_REF:g})",
        "xbuf_ref ref_source 0 0 vdd vdd ref sky130_fd_sc_hd__buf_2",
        f"vfb_source fb_source 0 pulse(0 {VDD} {start + lag:g} {edge:g} {edge:g} "
        f"{T_REF / 2 - edge:g} {T_REF:g})",
        "xbuf_fb fb_source 0 0 vdd vdd fb sky130_fd_sc_hd__buf_2",
        "vhold hold 0 0",
        "vpreset preset 0 0",
        "vtrim0 trim0 0 0",
        "vtrim1 trim1 0 0",
        "vfll_up fll_up 0 0",
        "vfll_down fll_down 0 0",
        f"venable enable 0 {VDD}",
        "xbias enable ibias_pump ibias_vco vmid vdd 0 bias",
        "xvcoload ibias_vco ibias_vco 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 "
        "ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "xpfd ref fb up up_b down down_b vdd 0 pfd",
        "xcp up up_b down down_b hold preset trim0 trim1 fll_up fll_down ibias_pump vmid vctrl vdd 0 "
        "charge_pump",
        "xlf vctrl 0 nr loop_filter_tap",
        f"vnr nr 0 {LOCK_VCTRL}",
        f".ic v(vctrl)={LOCK_VCTRL} v(xcp.dump)={LOCK_VCTRL}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        f"tran 2p {CYCLES * T_REF:g} 0 4p",
        f"wrdata {name}.dat i(vnr) v(ref) v(fb)",
        "quit",
        ".endc",
        ".end",
    ]
    path = folder / f"{name}.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def charge_per_cycle(folder, path):
    """Measured lag and the mean charge into the filter over the settled cycles."""
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True,
                            text=True, timeout=600)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    data = measure.read_wrdata(path.with_suffix(".dat"), single_scale=True)
    t, current, ref, fb = data.T
    charges = []
    for cycle in range(SETTLE_CYCLES, CYCLES):
        inside = (t >= cycle * T_REF) & (t <= (cycle + 1) * T_REF)
        charges.append(np.trapezoid(current[inside], t[inside]))
    ref_edges = measure.rising_edges(t, ref, VDD / 2)
    fb_edges = measure.rising_edges(t, fb, VDD / 2)
    lag = float(np.mean(fb_edges[-3:] - ref_edges[-3:]))
    return lag, float(np.mean(charges))


def test_pump_charge_balances_near_zero_lag_at_fast_corner(tmp_path):
    # Build the corner and the cells
    header_path = header(tmp_path)
    netlist_path = netlist(tmp_path)

    # Measure the net charge at two lags
    points = []
    for lag in LAGS:
        print(f"pump offset: ff at {LOCK_VCTRL} V, fb lag {lag * 1e12:+.0f} ps", flush=True)
        measured, charge = charge_per_cycle(tmp_path, deck(tmp_path, header_path,
                                                           netlist_path, lag))
        print(f"pump offset: lag {measured * 1e12:+.1f} ps gives {charge * 1e15:+.3f} fC a cycle",
              flush=True)
        points.append((measured, charge))

    # Interpolate to zero charge
    (lag_a, charge_a), (lag_b, charge_b) = points
    slope = (charge_b - charge_a) / (lag_b - lag_a)
    assert slope > 40e-6, f"charge changes by {slope * 1e6:.1f} uA with lag, not the pump current"
    offset = lag_b - charge_b / slope
    print(f"pump offset: zero charge at {offset * 1e12:+.1f} ps", flush=True)
    assert abs(offset) < MAX_OFFSET
