"""Loop filter values from its admittance at vctrl."""
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from characterise import BUFFER, driver, heading, simulate

BENCHES = str(Path(__file__).resolve().parents[1])
if BENCHES not in sys.path:
    sys.path.append(BENCHES)
from measure import check_run_end, read_wrdata  # noqa: E402

F_START = 1e4
F_STOP = 2e8
POINTS_PER_DECADE = 20
# The pump's replica amplifier bootstraps its follower's gate capacitance only below the
# amplifier's bandwidth, so the admittance departs from three elements by about 10 % near
# 30 MHz. The fit takes the capacitance that the loop sees around the C2 pole.
MAX_FIT_ERROR = 0.15


# Fit

def admittance(frequency, r, c1, c2, g=0.0):
    """Y of C2 in parallel with R in series with C1, plus a leak conductance g."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    return g + s * c2 + s * c1 / (1 + s * r * c1)


def fit_filter(frequency, y):
    """R, C1, C2 and the leak g that fit the complex admittance y, and the worst relative error.

    The sweep must reach below the zero 1/(2 pi R C1) and above the pole
    of R with C2, so that both capacitors and the resistor show.
    """
    frequency = np.asarray(frequency, dtype=float)
    y = np.asarray(y, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != y.shape or frequency.size < 10:
        raise ValueError("need ten or more points of frequency and admittance")
    if not np.all(np.isfinite(frequency)) or not np.all(np.isfinite(y)) or np.any(frequency <= 0):
        raise ValueError("admittance sweep holds a missing or non-positive value")
    if np.any(np.diff(frequency) <= 0):
        raise ValueError("frequencies are not increasing")
    omega = 2 * np.pi * frequency

    # Start from the asymptotes
    c_total = y[0].imag / omega[0]
    c2 = y[-1].imag / omega[-1]
    if not 0 < c2 < c_total:
        raise ValueError(f"capacitance {c_total:g} F at the bottom of the sweep and {c2:g} F at the top "
                         "do not show a series RC beside a smaller capacitor")
    r = 1 / max(y[-1].real, 1e-12)
    start = np.log([r, c_total - c2, c2])

    def residual(parameters):
        r, c1, c2 = np.exp(parameters[:3])
        error = (admittance(frequency, r, c1, c2, parameters[3]) - y) / np.abs(y)
        return np.concatenate([error.real, error.imag])

    solution = least_squares(residual, np.append(start, 0.0), x_scale=np.append(np.ones(3), 1e-6),
                             xtol=1e-12, ftol=1e-12)
    r, c1, c2 = np.exp(solution.x[:3])
    g = float(solution.x[3])
    worst = float(np.max(np.abs(admittance(frequency, r, c1, c2, g) - y) / np.abs(y)))
    zero, pole = 1 / (2 * np.pi * r * c1), 1 / (2 * np.pi * r * c1 * c2 / (c1 + c2))
    if not (frequency[0] < zero / 3 and pole * 3 < frequency[-1]):
        raise ValueError(f"sweep {frequency[0]:g} to {frequency[-1]:g} Hz does not bracket the zero "
                         f"at {zero:g} Hz and the pole at {pole:g} Hz")
    return {"r_ohm": float(r), "c1_f": float(c1), "c2_f": float(c2), "g_s": g, "fit_error": worst}


# Deck

def deck(header, netlist, folder, vdd, band):
    """loop_filter with the pump's output and the ring's input on vctrl, driven by a test source."""
    lines = heading("Loop filter admittance", header, netlist, folder, (BUFFER,), vdd)
    for pin in ("up", "down", "hold", "preset", "trim0", "trim1", "fll_up", "fll_down"):
        lines += driver(pin, "dc 0")
    for pin in ("up_b", "down_b", "enable"):
        lines += driver(pin, f"dc {vdd:g}")
    for bit in range(5):
        lines += driver(f"band{bit}", f"dc {vdd if (band >> bit) & 1 else 0:g}")
    lines += [
        "xbias enable ibias_pump ibias_vco vmid vdd 0 bias",
        "xcp up up_b down down_b hold preset trim0 trim1 fll_up fll_down ibias_pump vmid vctrl "
        "vdd 0 charge_pump",
        "xlf vctrl 0 loop_filter",
        "xvco vctrl band0 band1 band2 band3 band4 ibias_vco enable preset clk vdd 0 vco",
        "xsplit clk split_p split_n vbench 0 phase_splitter",
        f"vtest vctrl 0 dc {vdd / 2:g} ac 1",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        f"ac dec {POINTS_PER_DECADE} {F_START:g} {F_STOP:g}",
        "let y_real = -real(i(vtest))",
        "let y_imag = -imag(i(vtest))",
        "wrdata filter.txt y_real y_imag",
        "quit",
        ".endc",
        ".end",
    ]
    return lines


def measure(header, netlist, folder, corner, vdd, band=0, log=print):
    simulate(folder, "filter", deck(header, netlist, folder, vdd, band))
    data = read_wrdata(Path(folder) / "filter.txt", single_scale=True)
    if data.shape[1] != 3:
        raise ValueError(f"filter.txt has {data.shape[1]} columns, expected frequency and two parts")
    check_run_end(data[:, 0], F_STOP, "filter sweep", tolerance=1e-6 * F_STOP)
    result = fit_filter(data[:, 0], data[:, 1] + 1j * data[:, 2])
    if result["fit_error"] > MAX_FIT_ERROR:
        raise ValueError(f"filter fit misses the sweep by {100 * result['fit_error']:.1f} %")
    log(f"filter {corner}: R {result['r_ohm'] / 1e3:.2f} kohm, C1 {result['c1_f'] * 1e12:.2f} pF, "
        f"C2 {result['c2_f'] * 1e12:.3f} pF, fit within {100 * result['fit_error']:.2f} %")
    return result
