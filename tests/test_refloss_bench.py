"""Measurement code of the reference-loss bench."""

import numpy as np
import pytest

import refloss

VDD = 1.8
T = 10e-9


# Synthetic waveforms

def clock(frequency, stop, step=5e-12, start=0.0, phase=0.0):
    """A square wave from start to stop with a sampled slope at each edge."""
    t = np.arange(start, stop, step)
    v = np.where(np.sin(2 * np.pi * frequency * (t - start) + phase) > 0, VDD, 0.0)
    return t, v


def chirp(f_start, f_stop, stop, step=5e-12):
    """A square wave whose frequency moves linearly from f_start to f_stop."""
    t = np.arange(0.0, stop, step)
    phase = 2 * np.pi * (f_start * t + 0.5 * (f_stop - f_start) * t ** 2 / stop)
    return t, np.where(np.sin(phase) > 0, VDD, 0.0)


def step_at(t, at):
    return np.where(t >= at, VDD, 0.0)


# Reference stop

def reference(stop, high, end=200e-9, step=5e-12):
    """A 100 MHz reference whose last rising edge is at stop, left high or low after it."""
    t = np.arange(0, end, step)
    v = np.where(((t - 3e-9) % T) < T / 2, VDD, 0.0)
    last = stop + (np.inf if high else T / 2)
    v[(t > stop) & (t < last)] = VDD
    v[t >= last] = 0.0
    return t, v


def test_reference_stop_after_a_rising_edge():
    t, v = reference(123e-9, high=True)
    stop, rose = refloss.reference_stop(t, v, VDD)
    print(f"stop at {stop * 1e9:.3f} ns, rising {rose}")
    assert stop == pytest.approx(123e-9, abs=10e-12)
    assert rose


def test_reference_stop_after_a_falling_edge():
    t, v = reference(123e-9, high=False)
    stop, rose = refloss.reference_stop(t, v, VDD)
    assert stop == pytest.approx(128e-9, abs=10e-12)
    assert not rose


def test_reference_that_never_stops_fails():
    t, v = reference(400e-9, high=True)
    with pytest.raises(ValueError):
        refloss.reference_stop(t, v, VDD)


def test_reference_that_barely_ran_fails():
    t, v = reference(43e-9, high=True)
    with pytest.raises(ValueError):
        refloss.reference_stop(t, v, VDD)


# Flag times

def test_flag_time_in_periods():
    t = np.arange(0, 200e-9, 10e-12)
    flag = step_at(t, 100e-9 + 25.3e-9)
    periods = refloss.flag_time(t, flag, VDD, 100e-9)
    print(f"flag after {periods:.3f} periods")
    assert periods == pytest.approx(2.53, abs=0.002)


def test_flag_time_ignores_a_rise_before_the_stop():
    t = np.arange(0, 200e-9, 10e-12)
    flag = step_at(t, 40e-9) - step_at(t, 60e-9) + step_at(t, 130e-9)
    assert refloss.flag_time(t, flag, VDD, 100e-9) == pytest.approx(3.0, abs=0.002)


def test_flag_that_never_rises_fails():
    t = np.arange(0, 200e-9, 10e-12)
    with pytest.raises(ValueError):
        refloss.flag_time(t, np.zeros_like(t), VDD, 100e-9)
    with pytest.raises(ValueError):
        refloss.flag_time(t, step_at(t, 50e-9), VDD, 100e-9)


def test_worst_flag_in_both_orders():
    assert refloss.worst([2.03, 2.53]) == pytest.approx(2.53)
    assert refloss.worst([2.53, 2.03]) == pytest.approx(2.53)


def test_worst_of_nothing_or_nan_fails():
    with pytest.raises(ValueError):
        refloss.worst([])
    with pytest.raises(ValueError):
        refloss.worst([2.0, float("nan")])


# Frequencies

def test_mean_frequency_of_a_clock():
    t, v = clock(1.0e9, 300e-9)
    edges = refloss.measure.rising_edges(t, v, VDD / 2)
    frequency = refloss.mean_frequency(edges, 100e-9, 200e-9)
    print(f"{frequency / 1e9:.6f} GHz")
    assert frequency == pytest.approx(1.0e9, rel=1e-4)


def test_mean_frequency_needs_edges():
    with pytest.raises(ValueError):
        refloss.mean_frequency([1e-9, 2e-9, 3e-9], 0, 10e-9)
    with pytest.raises(ValueError):
        refloss.mean_frequency(np.arange(10) * 1e-9, 5e-9, 5e-9)


def test_holdover_sees_a_slow_drift_with_its_sign():
    # 1.000 GHz until the stop at 200 ns, then a linear fall to 0.98 GHz at 900 ns
    stop, flag = 200e-9, 225e-9
    t = np.arange(0, 800e-9, 5e-12)
    frequency = np.where(t < stop, 1.0e9, 1.0e9 - 0.02e9 * (t - stop) / 700e-9)
    phase = 2 * np.pi * np.cumsum(frequency) * 5e-12
    out = np.where(np.sin(phase) > 0, VDD, 0.0)
    locked, held = refloss.holdover(t, out, VDD, stop, flag)
    expected = 1.0e9 - 0.02e9 * (flag + 45 * T - stop) / 700e-9
    drift = 100 * (held / locked - 1)
    print(f"lock {locked / 1e9:.5f} GHz, holdover {held / 1e9:.5f} GHz, drift {drift:.3f} %")
    assert locked == pytest.approx(1.0e9, rel=2e-4)
    assert held == pytest.approx(expected, rel=2e-4)
    assert drift == pytest.approx(-2 * 475 / 700, abs=0.01)


def test_holdover_windows_follow_the_stop_and_the_flag():
    # Frequency rising through the run: the lock window must sit just before the stop
    t, out = chirp(0.9e9, 1.1e9, 900e-9)
    locked, held = refloss.holdover(t, out, VDD, 300e-9, 320e-9)
    assert locked == pytest.approx(0.9e9 + 0.2e9 * 250e-9 / 900e-9, rel=1e-3)
    assert held == pytest.approx(0.9e9 + 0.2e9 * 770e-9 / 900e-9, rel=1e-3)


def test_holdover_needs_the_whole_window():
    t, out = clock(1.0e9, 700e-9)
    with pytest.raises(ValueError):
        refloss.holdover(t, out, VDD, 200e-9, 225e-9)
    with pytest.raises(ValueError):
        refloss.holdover(t, out, VDD, 200e-9, 190e-9)


def test_window_mean_of_a_ramp():
    t = np.linspace(0, 1e-6, 101)
    assert refloss.window_mean(t, t * 1e6, 0.5e-6, 1e-6) == pytest.approx(0.75, rel=1e-6)
    with pytest.raises(ValueError):
        refloss.window_mean(t, t, 0.5e-6, 1.5e-6)



# Reference from the logic's wrapper

LOOPBACK = """`timescale 1ns/1ps
module loopback;
  logic ref_clk;
  logic fb_clk = 1'b0;
  logic [17:0] to_core;
  pll_control_cosim #(.REFERENCE(1'b1), .STOP_AFTER_LOCK(5), .STOP_HIGH({high}),
                      .FINISH_AFTER_FLAG({after_flag})) dut (
    .from_core({{ref_clk, fb_clk, 2'b00}}), .to_core(to_core));
  assign #0.4 ref_clk = to_core[1];
  initial begin
    wait (to_core[8]);
    #8.0;
    forever begin fb_clk = 1'b1; #5.0; fb_clk = 1'b0; #5.0; end
  end
  always @(to_core[1]) $display("reference %0d %.3f", to_core[1], $realtime);
  always @(posedge to_core[4]) $display("locked 1 %.3f", $realtime);
  always @(posedge to_core[5]) $display("ref_lost 1 %.3f", $realtime);
  always @(posedge to_core[0]) begin $display("finish 1 %.3f", $realtime); $finish; end
  initial #3000 $finish;
endmodule
"""


def run_wrapper(folder, high, after_flag):
    """Events of the wrapper's reference with a divided clock that follows it, in ns."""
    if refloss.cosim.shutil.which("iverilog") is None:
        pytest.fail("iverilog not found")
    writes = [(at, address, data | (12 if address == refloss.cosim.BAND else 0))
              for at, address, data in refloss.WRITES]
    refloss.cosim.write_schedule(folder / "cosim_writes.svh", writes, refloss.RESET_RELEASE_NS)
    (folder / "loopback.sv").write_text(LOOPBACK.format(high=int(high), after_flag=after_flag))
    rtl = refloss.ROOT / "rtl"
    sources = sorted(str(path) for path in rtl.glob("*.sv"))
    sources += [str(refloss.cosim.WRAPPER), str(folder / "loopback.sv")]
    run = refloss.subprocess.run
    compiled = run(["iverilog", "-g2012", "-s", "loopback", "-I", str(rtl), "-I", str(folder),
                    "-o", str(folder / "loopback.vvp")] + sources, capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    ran = run(["vvp", "-n", str(folder / "loopback.vvp")], capture_output=True, text=True,
              timeout=60)
    events = {}
    for line in ran.stdout.splitlines():
        words = line.split()
        if len(words) == 3 and words[1] in "01":
            events.setdefault((words[0], int(words[1])), []).append(float(words[2]))
    return events


def test_wrapper_stops_the_reference_high_after_lock(tmp_path):
    events = run_wrapper(tmp_path, high=True, after_flag=51)
    locked = events[("locked", 1)][0]
    last_rise = events[("reference", 1)][-1]
    last_fall = events[("reference", 0)][-1]
    flag = events[("ref_lost", 1)][0]
    finish = events[("finish", 1)][0]
    print(f"locked {locked} ns, last rise {last_rise} ns, flag {flag} ns, finish {finish} ns")
    assert last_fall < last_rise
    assert 5 * 10 - 1 < last_rise - locked < 5 * 10 + 1
    assert 51 * 10 <= finish - flag <= 51 * 10 + 1.5


def test_wrapper_stops_the_reference_low_after_lock(tmp_path):
    events = run_wrapper(tmp_path, high=False, after_flag=1)
    last_rise = events[("reference", 1)][-1]
    last_fall = events[("reference", 0)][-1]
    finish = events[("finish", 1)][0]
    assert last_fall == pytest.approx(last_rise + 5.0)
    assert 10 <= finish - events[("ref_lost", 1)][0] <= 11.5


def test_reference_parameters_refuse_unknown_or_negative_values():
    options = refloss.cosim.reference_parameters({"STOP_HIGH": True, "STOP_AFTER_LOCK": 5})
    assert "-Ppll_control_cosim.REFERENCE=1" in options
    assert "-Ppll_control_cosim.STOP_HIGH=1" in options
    with pytest.raises(ValueError):
        refloss.cosim.reference_parameters({"STOP_LATE": 1})
    with pytest.raises(ValueError):
        refloss.cosim.reference_parameters({"STOP_AFTER_LOCK": -1})
