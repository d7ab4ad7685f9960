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
    # and cover LOCK_PERIODS periods
    t, out = chirp(0.9e9, 1.1e9, 900e-9)
    locked, held = refloss.holdover(t, out, VDD, 300e-9, 320e-9)
    assert locked == pytest.approx(0.9e9 + 0.2e9 * 275e-9 / 900e-9, rel=1e-3)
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



# Locked start and reference from the logic's wrapper

LOOPBACK = """`timescale 1ns/1ps
module loopback;
  logic ref_clk;
  logic fb_clk = 1'b0;
  logic [{top}:0] to_core;
  pll_control_cosim #(.REFERENCE(1'b1), .REFERENCE_FIRST_NS({first}),
                      .STOP_AFTER_LOCK({stop_after}), .LOCK_ALLOWANCE({allowance}),
                      .STOP_HIGH({high}), .FINISH_AFTER_FLAG({after_flag})) dut (
    .from_core({{ref_clk, fb_clk, 2'b00}}), .to_core(to_core));
  assign #0.4 ref_clk = to_core[{reference}];
  initial begin
    wait (to_core[{enable}]);
    #{fb_start};
    forever begin fb_clk = 1'b1; #5.0; fb_clk = 1'b0; #5.0; end
  end
  always @(to_core[{reference}]) $display("reference %0d %.3f", to_core[{reference}], $realtime);
  always @(to_core[{locked}]) $display("locked %0d %.3f", to_core[{locked}], $realtime);
  always @(to_core[{ref_lost}]) $display("ref_lost %0d %.3f", to_core[{ref_lost}], $realtime);
  always @(to_core[{preset}]) $display("preset %0d %.3f", to_core[{preset}], $realtime);
  always @(to_core[{hold}]) $display("hold %0d %.3f", to_core[{hold}], $realtime);
  always @(to_core[{band4}:{band0}]) $display("band %0d %.3f", to_core[{band4}:{band0}], $realtime);
  always @(posedge to_core[{finish}]) begin $display("finish 1 %.3f", $realtime); $finish; end
  initial #3000 $finish;
endmodule
"""

FIRST_NS = 8.5
CODE = 12


def wrapper_bits():
    """Bit of each output of the wrapper with its own reference, by name, and the top bit."""
    names = refloss.cosim.WITH_REFERENCE
    bits = {name: len(names) - 1 - index for index, name in enumerate(names)}
    return {"top": len(names) - 1, **bits}


def run_wrapper(folder, high, after_flag, held=False):
    """Events of the logic started at lock, with a divided clock on the reference, in ns."""
    if refloss.cosim.shutil.which("iverilog") is None:
        pytest.fail("iverilog not found")
    schedule = refloss.locked_schedule(CODE, FIRST_NS * 1e-9, held=held)
    (folder / "cosim_writes.svh").write_text("\n".join(schedule) + "\n")
    (folder / "loopback.sv").write_text(LOOPBACK.format(
        first=FIRST_NS, stop_after=refloss.STOP_AFTER_LOCK, allowance=refloss.LOCK_ALLOWANCE,
        high=int(high), after_flag=after_flag, fb_start=FIRST_NS, **wrapper_bits()))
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
        if len(words) == 3 and words[1].isdigit():
            events.setdefault((words[0], int(words[1])), []).append(float(words[2]))
    print(f"{len(events)} kinds of event from the wrapper")
    return events


def test_locked_start_releases_the_pump_at_the_third_edge(tmp_path):
    events = run_wrapper(tmp_path, high=True, after_flag=1)
    rises = events[("reference", 1)]
    locked = events[("locked", 1)][0]
    released = events[("hold", 0)][0]
    print(f"locked at {locked} ns, pump released at {released} ns, "
          f"third reference edge at {rises[2]} ns")
    assert rises[0] == pytest.approx(FIRST_NS)
    assert rises[1] < locked < rises[2]
    assert rises[2] < released < rises[2] + 1
    assert ("preset", 1) not in events
    assert all(time < locked for time in events.get(("locked", 0), []))
    assert set(code for (name, code) in events if name == "band") == {CODE}


def test_wrapper_stops_the_reference_high_after_lock(tmp_path):
    events = run_wrapper(tmp_path, high=True, after_flag=51)
    rises = events[("reference", 1)]
    last_fall = events[("reference", 0)][-1]
    flag = events[("ref_lost", 1)][0]
    finish = events[("finish", 1)][0]
    print(f"{len(rises)} reference edges, last at {rises[-1]} ns, flag {flag} ns, "
          f"finish {finish} ns")
    assert last_fall < rises[-1]
    assert len(rises) == refloss.STOP_AFTER_LOCK + 2
    assert 3 * 10 < flag - rises[-1] < 4 * 10
    assert 51 * 10 <= finish - flag <= 51 * 10 + 1.5


def test_wrapper_stops_the_reference_low_after_lock(tmp_path):
    events = run_wrapper(tmp_path, high=False, after_flag=1)
    last_rise = events[("reference", 1)][-1]
    last_fall = events[("reference", 0)][-1]
    finish = events[("finish", 1)][0]
    assert last_fall == pytest.approx(last_rise + 5.0)
    assert 10 <= finish - events[("ref_lost", 1)][0] <= 11.5


def test_held_start_keeps_the_pump_held_and_never_locks(tmp_path):
    events = run_wrapper(tmp_path, high=True, after_flag=1, held=True)
    assert ("hold", 0) not in events
    assert ("preset", 1) not in events
    assert ("locked", 1) not in events
    assert len(events[("reference", 1)]) == refloss.LOCK_ALLOWANCE


def test_locked_schedule_refuses_a_band_out_of_range():
    with pytest.raises(ValueError):
        refloss.locked_schedule(32, FIRST_NS * 1e-9)


def test_static_levels_give_the_band_bits():
    levels = refloss.static_levels(0b10110, VDD)
    assert [levels[f"band{bit}"] for bit in range(5)] == [0.0, VDD, VDD, 0.0, VDD]
    assert levels["enable"] == VDD and levels["five"] == VDD and levels["preset"] == 0.0


def test_reference_parameters_refuse_unknown_or_negative_values():
    options = refloss.cosim.reference_parameters({"STOP_HIGH": True, "STOP_AFTER_LOCK": 5})
    assert "-Ppll_control_cosim.REFERENCE=1" in options
    assert "-Ppll_control_cosim.STOP_HIGH=1" in options
    with pytest.raises(ValueError):
        refloss.cosim.reference_parameters({"STOP_LATE": 1})
    with pytest.raises(ValueError):
        refloss.cosim.reference_parameters({"STOP_AFTER_LOCK": -1})


# Run checks

STOPPED_LOG = """Warning: redefinition of .subckt sky130_fd_sc_hd__dfrtp_1, ignored
1 : condition met: stop  when v(logic_finish) > 0.9
doAnalyses: pause requested

tran simulation interrupted
Note: Simulation executed from .control section
"""

# ngspice names the last step's state after the stop condition, here a step it was retrying
STOPPED_RETRYING_LOG = """1 : condition met: stop  when v(logic_finish) > 0.9
doAnalyses: Too many iterations without convergence

tran simulation interrupted
Note: Simulation executed from .control section
"""

ABORTED_LOG = """Warning: redefinition of .subckt sky130_fd_sc_hd__dfrtp_1, ignored
Error: Timestep too small at time 4.5123e-07, timestep = 1.25e-21
tran simulation(s) aborted
Note: Simulation executed from .control section
"""


def write_case(path, finish_at, end=120e-9, step=20e-12):
    """A wrdata file of the bench's vectors whose finish rises at finish_at."""
    t = np.arange(0, end, step)
    columns = [t] + [np.zeros_like(t) for _ in refloss.SAVE]
    columns[refloss.COLUMNS.index("logic_finish")] = step_at(t, finish_at)
    np.savetxt(path, np.column_stack(columns))
    return path


def test_finished_case_is_read_by_name(tmp_path):
    data = write_case(tmp_path / "rising.dat", finish_at=119e-9)
    columns = refloss.read_case(STOPPED_LOG, data, VDD, "rising case")
    print(f"read {columns['t'].size} samples ending at {columns['t'][-1] * 1e9:.2f} ns")
    assert set(columns) == set(refloss.COLUMNS)
    assert columns["logic_finish"][-1] == VDD


def test_case_stopped_while_retrying_a_step_is_read(tmp_path):
    data = write_case(tmp_path / "rising.dat", finish_at=119e-9)
    columns = refloss.read_case(STOPPED_RETRYING_LOG, data, VDD, "rising case")
    assert columns["logic_finish"][-1] == VDD


def test_aborted_case_fails(tmp_path):
    data = write_case(tmp_path / "rising.dat", finish_at=119e-9)
    with pytest.raises(ValueError, match="Timestep too small"):
        refloss.read_case(ABORTED_LOG, data, VDD, "rising case")


def test_case_that_ends_with_finish_low_fails(tmp_path):
    data = write_case(tmp_path / "falling.dat", finish_at=200e-9)
    with pytest.raises(ValueError, match="finish low"):
        refloss.read_case(STOPPED_LOG, data, VDD, "falling case")


def test_case_without_data_or_with_missing_columns_fails(tmp_path):
    with pytest.raises(ValueError):
        refloss.read_case(STOPPED_LOG, tmp_path / "missing.dat", VDD, "falling case")
    t = np.arange(0, 10e-9, 20e-12)
    np.savetxt(tmp_path / "narrow.dat", np.column_stack([t, step_at(t, 5e-9)]))
    with pytest.raises(ValueError, match="columns"):
        refloss.read_case(STOPPED_LOG, tmp_path / "narrow.dat", VDD, "falling case")


# Held run

HELD_LOG = """Warning: redefinition of .subckt sky130_fd_sc_hd__dfrtp_1, ignored
Note: Simulation executed from .control section
"""


def write_held(path, end=refloss.HELD_STOP, step=20e-12, hold_low_at=None, code=CODE):
    """A wrdata file of the held run's vectors, the logic tracking code with the pump held."""
    t = np.arange(0, end + step / 2, step)
    ref = np.where(((t - 3.45e-9) % T < T / 2) & (t >= 3.45e-9), VDD, 0.0)
    fb = np.where((t - 7.5e-9) % T < T / 2, VDD, 0.0)
    levels = {"hold": VDD, **refloss.static_levels(code, VDD)}
    columns = {"t": t, "ref": ref, "fb": fb}
    columns.update({f"logic_{name}": np.full_like(t, level) for name, level in levels.items()})
    if hold_low_at is not None:
        columns["logic_hold"][t >= hold_low_at] = 0.0
    names = ("t",) + tuple(name[2:-1].split(".")[-1] for name in refloss.HELD_SAVE)
    np.savetxt(path, np.column_stack([columns[name] for name in names]))
    return path


def test_held_run_is_read_by_name(tmp_path):
    columns = refloss.read_held_run(HELD_LOG, write_held(tmp_path / "held.dat"), VDD, CODE)
    print(f"held run of {columns['t'].size} samples")
    assert "logic_band2" in columns and "fb" in columns


def test_aborted_held_run_fails(tmp_path):
    with pytest.raises(ValueError, match="Timestep too small"):
        refloss.read_held_run(ABORTED_LOG, write_held(tmp_path / "held.dat"), VDD, CODE)


def test_interrupted_held_run_fails(tmp_path):
    with pytest.raises(ValueError, match="interrupted"):
        refloss.read_held_run(STOPPED_LOG, write_held(tmp_path / "held.dat"), VDD, CODE)


def test_short_held_run_fails(tmp_path):
    data = write_held(tmp_path / "held.dat", end=refloss.HELD_STOP - 5e-9)
    with pytest.raises(ValueError, match="before the run's stop"):
        refloss.read_held_run(HELD_LOG, data, VDD, CODE)


def test_held_run_with_the_pump_released_fails(tmp_path):
    data = write_held(tmp_path / "held.dat", hold_low_at=20e-9)
    with pytest.raises(ValueError, match="hold was low at 20.00 ns"):
        refloss.read_held_run(HELD_LOG, data, VDD, CODE)


def test_held_run_on_another_band_fails(tmp_path):
    data = write_held(tmp_path / "held.dat", code=CODE + 1)
    with pytest.raises(ValueError, match="band0 was high"):
        refloss.read_held_run(HELD_LOG, data, VDD, CODE)


def test_static_pins_move_to_bench_sources(tmp_path):
    lines = [f"xlogic_buf_{name} logic_{name} 0 0 vbench vbench {name} sky130_fd_sc_hd__buf_2"
             for name in ("hold", "enable", "five", "preset", "band0", "band1", "band2",
                          "band3", "band4")]
    deck = tmp_path / "case.sp"
    deck.write_text("\n".join(["* case"] + lines + [".ic v(xcore.vctrl)=0.86", ".control",
                                                     ".endc", ".end"]) + "\n")
    refloss.tie_static_pins((deck, tmp_path / "case.dat"), CODE, VDD)
    text = deck.read_text()
    print(text)
    assert "xlogic_buf_hold logic_hold 0 0 vbench vbench hold sky130" in text
    assert "xlogic_buf_enable logic_enable 0 0 vbench vbench enable_spare sky130" in text
    assert "venable_source enable_source 0 dc 1.8000" in text
    assert "vband2_source band2_source 0 dc 1.8000" in text
    assert "vband0_source band0_source 0 dc 0.0000" in text
    assert text.index(".ic v(hold)=1.8000") < text.index(".control")


def test_static_pins_missing_from_the_deck_fail(tmp_path):
    deck = tmp_path / "case.sp"
    deck.write_text("* case\n.control\n.endc\n.end\n")
    with pytest.raises(SystemExit):
        refloss.tie_static_pins((deck, tmp_path / "case.dat"), CODE, VDD)


def test_first_reference_puts_the_release_on_a_divided_edge():
    # Reference pin 0.45 ns after the wrapper's 3 ns edge, divided edges at 7.5 ns + k T
    t = np.arange(0, 45e-9, 5e-12)
    ref = np.where(((t - 3.45e-9) % T < T / 2) & (t >= 3.45e-9), VDD, 0.0)
    fb = np.where((t - 7.5e-9) % T < T / 2, VDD, 0.0)
    first, delay = refloss.first_reference(t, ref, fb, VDD, first_edge=3e-9, earliest=5e-9)
    print(f"first reference edge at {first * 1e9:.3f} ns, delay {delay * 1e12:.0f} ps")
    assert delay == pytest.approx(0.45e-9, abs=10e-12)
    assert first == pytest.approx(7.05e-9, abs=10e-12)
    first, _ = refloss.first_reference(t, ref, fb, VDD, first_edge=3e-9, earliest=8e-9)
    assert first == pytest.approx(17.05e-9, abs=10e-12)


def test_first_reference_follows_a_ring_that_is_still_settling():
    # Divided edges 10.05 ns apart, then 10.00: the release edge lands on the third
    t = np.arange(0, 45e-9, 5e-12)
    ref = np.where(((t - 3.45e-9) % T < T / 2) & (t >= 3.45e-9), VDD, 0.0)
    edges = np.array([7.5e-9, 17.55e-9, 27.55e-9, 37.55e-9])
    fb = np.zeros_like(t)
    for edge in edges:
        fb[(t >= edge) & (t < edge + T / 2)] = VDD
    first, delay = refloss.first_reference(t, ref, fb, VDD, first_edge=3e-9, earliest=5e-9)
    assert first + delay + refloss.RELEASE_EDGE * T == pytest.approx(edges[2], abs=10e-12)


def test_first_reference_needs_the_reference_and_a_divided_edge():
    t = np.arange(0, 45e-9, 5e-12)
    fb = np.where((t - 7.5e-9) % T < T / 2, VDD, 0.0)
    with pytest.raises(ValueError, match="never reached"):
        refloss.first_reference(t, np.zeros_like(t), fb, VDD, first_edge=3e-9)
    ref = np.where(t >= 3.45e-9, VDD, 0.0)
    with pytest.raises(ValueError, match="no divided edge"):
        refloss.first_reference(t, ref, np.zeros_like(t), VDD, first_edge=3e-9)


def test_phase_error_at_stop_is_the_largest_offset():
    t = np.arange(0, 200e-9, 5e-12)
    ref = np.where(((t - 3e-9) % T < T / 2) & (t < 103e-9 + T / 2), VDD, 0.0)
    fb = np.where((t - 3.02e-9) % T < T / 2, VDD, 0.0)
    error = refloss.phase_error_at_stop(t, ref, fb, VDD, 103e-9)
    assert error == pytest.approx(20e-12, abs=6e-12)
