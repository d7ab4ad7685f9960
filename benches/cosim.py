"""The control logic inside an ngspice run, through d_cosim on Icarus."""
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loop  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
WRAPPER = ROOT / "benches" / "cosim" / "pll_control_cosim.sv"

# Vector order of the wrapper, first node = most significant bit
FROM_CORE = ("ref", "fb", "up", "down")
TO_CORE = ("band4", "band3", "band2", "band1", "band0", "five", "hold", "preset", "bypass",
           "enable", "trim1", "trim0", "fll_up", "fll_down", "ref_lost", "locked", "cal_fail", "reset_b")
WITH_REFERENCE = TO_CORE + ("reference", "finish")

# Register addresses and fields
CTRL, BAND, LOCK = 0x0, 0x1, 0x2
ENABLE, FIVE, BYPASS, RESTART = 0x01, 0x02, 0x04, 0x08
OVERRIDE = 0x80
WINDOW_16 = 0x02

# Bridge timing
# The logic's outputs leave 300 ps after their clock, about a kit flop's
# clock-to-output at the typical corner, and reach the core through kit buffers.
LOGIC_DELAY = 300e-12
BRIDGE_EDGE = 100e-12
SAMPLE_DELAY = 1e-12


def write_schedule(path, writes, reset_release_ns):
    """The wrapper's reset and register writes, each (time_ns, address, data)."""
    lines = [f"wait_until({reset_release_ns:.3f});", "rst_n = 1'b1;"]
    for time_ns, address, data in sorted(writes):
        if not 0 <= address <= 15 or not 0 <= data <= 255:
            raise ValueError(f"register write out of range: {address:#x} {data:#x}")
        lines.append(f"wait_until({time_ns:.3f});")
        lines.append(f"apb_write(4'h{address:x}, 8'h{data:02x});")
    Path(path).write_text("\n".join(lines) + "\n")


def reference_parameters(reference):
    """iverilog options that give the wrapper the bench's own reference.

    reference maps the wrapper's reference parameters (REFERENCE_FIRST_NS,
    STOP_AFTER_LOCK, STOP_HIGH and the others) to numbers. The wrapper then
    drives the outputs of WITH_REFERENCE.
    """
    known = {"REFERENCE_FIRST_NS", "REFERENCE_PERIOD_NS", "STOP_AFTER_LOCK", "STOP_HIGH",
             "LOCK_ALLOWANCE", "FLAG_ALLOWANCE", "FINISH_AFTER_FLAG"}
    unknown = set(reference) - known
    if unknown:
        raise ValueError(f"cosim: unknown reference parameters {sorted(unknown)}")
    options = ["-Ppll_control_cosim.REFERENCE=1"]
    for name, value in sorted(reference.items()):
        if isinstance(value, bool):
            value = int(value)
        if not isinstance(value, (int, float)) or value < 0:
            raise ValueError(f"cosim: reference parameter {name} = {value!r}")
        options.append(f"-Ppll_control_cosim.{name}={value}")
    return options


def fll_start_parameters(band, five, error, start_ns):
    """iverilog options that start the wrapper in the fallback.

    start_ns after reset is released, the wrapper gives the logic's flops
    the state of the fallback just after a window has closed with count
    error `error` on `band`, with five at `five` (N = 10 when 1). The first
    packet, of |error| * fll_packet(band, five) fb cycles (|error| held to
    127), then starts within a few reference cycles.
    """
    if isinstance(band, bool) or not isinstance(band, int) or not 0 <= band <= 31:
        raise ValueError(f"cosim: fallback band {band!r} is not a code from 0 to 31")
    if five not in (0, 1):
        raise ValueError(f"cosim: five must be 0 or 1, got {five!r}")
    if isinstance(error, bool) or not isinstance(error, int) or not -256 <= error <= 767:
        raise ValueError(f"cosim: count error {error!r} is not a count of a 256-cycle window")
    if not isinstance(start_ns, (int, float)) or not start_ns >= 0:
        raise ValueError(f"cosim: start time {start_ns!r} ns")
    return ["-Ppll_control_cosim.FLL_START=1", f"-Ppll_control_cosim.FLL_BAND={band}",
            f"-Ppll_control_cosim.FLL_FIVE={int(five)}", f"-Ppll_control_cosim.FLL_ERROR={error}",
            f"-Ppll_control_cosim.FLL_START_NS={float(start_ns)}"]


def build(folder, writes, reset_release_ns=5.0, reference=None, name="logic", fll_start=None):
    """Compile the logic with the run's writes into folder/NAME.vvp.

    With reference (see reference_parameters) the wrapper also drives the
    reference and a finish flag. With fll_start, a mapping of the arguments
    of fll_start_parameters, it starts in the fallback. Builds of one folder
    share its writes.
    """
    if shutil.which("iverilog") is None:
        raise SystemExit("cosim: iverilog not found")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_schedule(folder / "cosim_writes.svh", writes, reset_release_ns)
    options = [] if reference is None else reference_parameters(reference)
    if fll_start is not None:
        options += fll_start_parameters(**fll_start)
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv")) + [str(WRAPPER)]
    target = folder / f"{name}.vvp"
    log = folder / ("iverilog.log" if name == "logic" else f"{name}_iverilog.log")
    result = subprocess.run(["iverilog", "-g2012", "-s", "pll_control_cosim", *options,
                             "-I", str(ROOT / "rtl"), "-I", str(folder), "-o", str(target)]
                            + sources, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not target.is_file():
        raise SystemExit(f"cosim: iverilog failed, see {log}")
    return target


def instance(vvp, vdd, from_core, to_core, supply="vbench", outputs=TO_CORE, start=None):
    """Deck lines of the logic between named nodes.

    from_core maps each name of FROM_CORE to the node that the logic reads.
    to_core maps each name of TO_CORE to the node that a kit buffer drives
    from the logic's output; names left out are read only through
    the bridge node logic_NAME. start, a StartPins, holds some buffers'
    inputs at fixed levels until its handover time.
    """
    missing = set(FROM_CORE) - set(from_core)
    unknown = (set(from_core) - set(FROM_CORE)) | (set(to_core) - set(outputs))
    if missing or unknown:
        raise ValueError(f"cosim: missing {sorted(missing)}, unknown {sorted(unknown)}")
    digital_in = [f"logic_in_{name}" for name in FROM_CORE]
    digital_out = [f"logic_out_{name}" for name in outputs]
    analog_out = [f"logic_{name}" for name in outputs]
    lines = [
        f"alogic_in [{' '.join(from_core[name] for name in FROM_CORE)}] [{' '.join(digital_in)}] logic_sample",
        f".model logic_sample adc_bridge in_low={vdd / 2:.4f} in_high={vdd / 2:.4f} "
        f"rise_delay={SAMPLE_DELAY:.3g} fall_delay={SAMPLE_DELAY:.3g}",
        f"alogic [{' '.join(digital_in)}] [{' '.join(digital_out)}] pll_control_logic",
        f'.model pll_control_logic d_cosim simulation="ivlng" sim_args=["{vvp}"] delay={LOGIC_DELAY:.3g}',
        f"alogic_out [{' '.join(digital_out)}] [{' '.join(analog_out)}] logic_drive",
        f".model logic_drive dac_bridge out_low=0 out_high={vdd:.4f} out_undef={vdd / 2:.4f} "
        f"t_rise={BRIDGE_EDGE:.3g} t_fall={BRIDGE_EDGE:.3g}",
    ]

    # Drive the core's pins through kit buffers, as the placed logic would
    levels = {} if start is None else start.levels
    unknown = set(levels) - set(to_core)
    if unknown:
        raise ValueError(f"cosim: start levels for pins not driven: {sorted(unknown)}")
    for name, node in to_core.items():
        source = f"logic_{name}"
        if name in levels:
            source = f"start_{name}"
            lines.append(f"bstart_{name} {source} 0 v = time < {start.handover:.6g} ? "
                         f"{levels[name] * vdd:.4f} : v(logic_{name})")
        lines.append(f"xlogic_buf_{name} {source} 0 0 {supply} {supply} {node} "
                     "sky130_fd_sc_hd__buf_2")
    return lines


class StartPins:
    """Pin levels that the bench holds from time zero until the logic drives the same ones.

    levels maps names of TO_CORE to 0 or 1. The operating point then sees
    these levels instead of the logic's reset state, and the logic takes the
    pins over at handover (seconds), by which time it must drive the same
    levels (see check).
    """

    def __init__(self, levels, handover):
        bad = {name: level for name, level in levels.items()
               if name not in TO_CORE or level not in (0, 1)}
        if bad:
            raise ValueError(f"cosim: bad start levels {bad}")
        self.levels = dict(levels)
        self.handover = handover

    def check(self, changes):
        """Raise unless the logic's pins, as {pin: [(seconds, level), ...]}, meet the levels.

        Each held pin must reach its level before the handover and keep it
        until then.
        """
        for name, level in self.levels.items():
            moves = [(at, value) for at, value in changes.get(name, []) if at <= self.handover]
            if not moves or moves[-1][1] != level:
                raise ValueError(f"the logic does not drive {name} to {level} "
                                 f"before {self.handover * 1e9:.1f} ns")


def core_deck(setup, title, vctrl, stop, ref, step, save=(), extra=(), vvp=None, control=(),
              start=None):
    """The transistor core with its pins driven by the logic.

    setup is a loop.Setup at the corner, ref an ngspice source specification
    of the reference (a PWL that places every edge), vctrl the preset lock
    voltage and step the largest time step. The logic must already be built
    into setup.folder/logic.vvp, or into vvp. extra lines go in before the
    control block, and control lines before the transient. start, a
    StartPins, holds some pins at the locked loop's levels until the logic
    drives them itself.

    With ref None the logic must have been built with a reference, which
    then drives the core through the same kit buffer, and the run ends early
    once the logic raises finish (stop is then the longest run).
    """
    vdd = setup.vdd
    vvp = Path(vvp) if vvp is not None else setup.folder / "logic.vvp"
    if not vvp.is_file():
        raise SystemExit(f"cosim: {vvp} not built")
    lines = loop.core_head(setup, f"Co-simulated core, {title}")
    if ref is None:
        lines.append("xbuf_ref logic_reference 0 0 vbench vbench ref sky130_fd_sc_hd__buf_2")
    else:
        lines += [f"vref_source ref_source 0 {ref}",
                  "xbuf_ref ref_source 0 0 vbench vbench ref sky130_fd_sc_hd__buf_2"]

    # The logic reads the reference and the core's buffered outputs
    pins = {name: name for name in TO_CORE if name not in ("locked", "cal_fail")}
    lines += instance(vvp, vdd, {"ref": "ref", "fb": "fb_o", "up": "up_o", "down": "down_o"}, pins,
                      outputs=TO_CORE if ref is not None else WITH_REFERENCE, start=start)

    # Tie the fallback's pump pins low while the logic's vector lacks them
    for name in ("fll_up", "fll_down"):
        if name not in TO_CORE:
            lines.append(loop.pin_driver(name, "dc 0").rstrip("\n"))

    # Core with its loads, and the logic's status pins loaded as well
    lines += loop.core_with_loads()
    lines += ["xload_locked logic_locked 0 0 vbench vbench locked_load sky130_fd_sc_hd__inv_1",
              "xload_cal_fail logic_cal_fail 0 0 vbench vbench cal_fail_load sky130_fd_sc_hd__inv_1",
              f".ic v(xcore.vctrl)={vctrl:.6f} v(xcore.xlf.nr)={vctrl:.6f} v(xcore.xvco.xring.o1)=0"]
    lines += list(extra)

    data = setup.folder / f"{title}.dat"
    lines += [".control",
              "set num_threads=1",
              "set wr_singlescale"]
    lines += list(control)
    if ref is None:
        lines.append(f"stop when v(logic_finish) > {vdd / 2:.4f}")
    lines += [f"tran {step:.4g} {stop:.6g} 0 {step:.4g}",
              f"wrdata {data} {' '.join(save)}",
              ".endc",
              ".end"]
    path = setup.folder / f"{title}.sp"
    path.write_text("\n".join(lines) + "\n")
    return path, data
