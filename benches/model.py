#!/usr/bin/env python3
"""Block characterisation at one corner and the loop model built from it."""
import argparse
import math
import os
import re
import resource
import subprocess
import sys
import time
import traceback
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
# Import the model package first, because this script's own name would shadow it
from model import loop  # noqa: E402
from model.parameters import CornerParameters, F_REF, read_trim_table  # noqa: E402
import environment  # noqa: E402
from characterise import divider, filter as loop_filter, pfd, preset, pump, ring  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
TRIM_TABLE = ROOT / "rtl" / "pump_trim.svh"
RATIOS = (10, 8)
OUTPUT_RATIO = 10
LOGIC_TIMEOUT_S = 1200
FILTER_RUN = "filter/filter.spice, AC sweep of loop_filter with charge_pump and vco on vctrl"


def log(text):
    print(text, file=sys.stderr, flush=True)


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


class Figures:
    """Figures printed as they come, and the steps that failed."""

    def __init__(self):
        self.failures = []

    def print(self, name, value):
        if value is None or not math.isfinite(float(value)):
            raise ValueError(f"figure {name} has no finite value: {value!r}")
        print(f"{name} = {float(value):.6g}", flush=True)

    def step(self, name, action):
        """Run one step, keeping its failure so the steps after it still run."""
        started = time.time()
        try:
            result = action()
        except Exception as error:  # every failure of a step is reported, whatever its kind
            log(f"model: {name} failed: {error}")
            log(traceback.format_exc().rstrip())
            self.failures.append(name)
            return None
        log(f"model: {name} done in {time.time() - started:.0f} s")
        return result


# Lock time

def parse_lock_time(output):
    """lock_time_us from the logic bench's output, or None when lock was not declared."""
    found = {}
    for line in output.splitlines():
        match = re.match(r"^\s*(lock_time_us|lock_declared)\s*=\s*(\S+)\s*$", line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise ValueError(f"cannot read {line.strip()!r}") from None
    if "lock_time_us" in found:
        value = found["lock_time_us"]
        if not (math.isfinite(value) and value > 0) or found.get("lock_declared", 1) != 1:
            raise ValueError(f"lock time {value!r} us contradicts the run's other figures")
        return value
    if found.get("lock_declared") == 0:
        return None
    raise ValueError("the logic bench printed neither lock_time_us nor lock_declared")


def lock_time(params_path, ratio):
    script = ROOT / "benches" / "logic.py"
    if not script.is_file():
        raise RuntimeError(f"{script} not found, so no lock time can be given")
    result = subprocess.run([sys.executable, str(script), "--lock-time", str(params_path),
                             "--ratio", str(ratio)], cwd=ROOT, capture_output=True, text=True,
                            timeout=LOGIC_TIMEOUT_S)
    (params_path.parent / f"lock_time_n{ratio}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"logic bench exited with {result.returncode}, "
                           f"see lock_time_n{ratio}.log")
    value = parse_lock_time(result.stdout)
    if value is None:
        raise RuntimeError(f"the logic declared no lock with N = {ratio}")
    return value


# Fallback

FLL_FIGURES = ("fll_window_error_pct", "fll_mean_error_pct", "fll_settle_us")


def parse_fll_figures(output):
    """The fallback's figures from the logic bench's output; every one must be there once."""
    found = {}
    for line in output.splitlines():
        match = re.match(r"^\s*(fll_\w+)\s*=\s*(\S+)\s*$", line)
        if match and match.group(1) in FLL_FIGURES:
            if match.group(1) in found:
                raise ValueError(f"{match.group(1)} printed twice")
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise ValueError(f"cannot read {line.strip()!r}") from None
    missing = [name for name in FLL_FIGURES if name not in found]
    if missing:
        raise ValueError(f"the logic bench printed no {', '.join(missing)}")
    if not all(math.isfinite(value) and value >= 0 for value in found.values()):
        raise ValueError(f"fallback figures out of range: {found}")
    return found


def fll_figures(params_path, ratio):
    script = ROOT / "benches" / "logic.py"
    result = subprocess.run([sys.executable, str(script), "--fll", str(params_path),
                             "--ratio", str(ratio)], cwd=ROOT, capture_output=True, text=True,
                            timeout=LOGIC_TIMEOUT_S)
    (params_path.parent / f"fll_n{ratio}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"the fallback run exited with {result.returncode}, see fll_n{ratio}.log")
    return parse_fll_figures(result.stdout)


def run_fallback(params_path, figures):
    """The fallback from reset for each ratio, with the worse of the two as the figures."""
    runs = {ratio: fll_figures(params_path, ratio) for ratio in RATIOS}
    for ratio, found in runs.items():
        for name, value in found.items():
            figures.print(f"{name}_n{ratio}", value)
    for name in FLL_FIGURES:
        figures.print(name, max(found[name] for found in runs.values()))


# Characterisation

def characterise(header, netlist, folder, corner, vdd, figures, ratios=RATIOS, with_preset=True,
                 searched_only=False):
    blocks = {}
    timed = {}

    def step(name, action):
        started = cpu_seconds()
        result = figures.step(name, action)
        timed[name] = cpu_seconds() - started
        return result

    # Take the window from the pump before the ring is measured inside it
    blocks["pump"] = step("pump", lambda: pump.measure(
        header, netlist, folder / "pump", corner, vdd, log))
    window = blocks["pump"]["window_v"] if blocks["pump"] else None

    # Leave the fallback's packets to the model bench, since the phase step never enters it
    if not searched_only:
        blocks["fll"] = step("fll", lambda: pump.measure_fll(
            header, netlist, folder / "pump", corner, vdd, (window[0], vdd / 2, window[1]), log))
    blocks["ring"] = step("ring", lambda: ring.measure(
        header, netlist, folder / "ring", corner, vdd, ratios, F_REF, window, log, searched_only))
    searched = blocks["ring"]["searched"][OUTPUT_RATIO] if blocks["ring"] else 0
    blocks["filter"] = step("filter", lambda: loop_filter.measure(
        header, netlist, folder / "filter", corner, vdd, searched, log))
    blocks["pfd"] = step("pfd", lambda: pfd.measure(
        header, netlist, folder / "pfd", corner, vdd, log))
    blocks["divider"] = step("divider", lambda: divider.measure(
        header, netlist, folder / "divider", corner, vdd, log))
    if with_preset:
        blocks["preset"] = step("preset", lambda: preset.measure(
            header, netlist, folder / "preset", corner, vdd, window, log))
    blocks["trim_table"] = figures.step("trim table", lambda: read_trim_table(TRIM_TABLE))
    blocks["timed"] = timed
    return blocks


def lock_voltages(params, ratios, searched_only=False):
    if searched_only:
        return sorted({loop.searched_lock(params, ratio)[1] for ratio in ratios} | {params.vdd / 2})
    return sorted({vlock for ratio in ratios for _, vlock in loop.lockable_bands(params, ratio)}
                  | {params.vdd / 2})


def pump_table(sweep, at_lock):
    """The sweep's points with the lock voltages' own points put in their place."""
    rows = {round(v, 6): (up, down) for v, up, down in
            zip(sweep["sweep_v"], sweep["sweep_up_a"], sweep["sweep_down_a"])}
    for v, up, down in zip(at_lock["vctrl_v"], at_lock["up_a"], at_lock["down_a"]):
        for key in [key for key in rows if abs(key - v) < 1e-6]:
            del rows[key]
        rows[round(v, 6)] = (up, down)
    voltages = sorted(rows)
    return {"vctrl_v": voltages, "up_a": [rows[v][0] for v in voltages],
            "down_a": [rows[v][1] for v in voltages]}


def parameters(blocks, corner, vdd, temp, searched_only=False):
    missing = [name for name, value in blocks.items() if value is None]
    if missing:
        raise RuntimeError(f"no parameters without {', '.join(missing)}")
    locks = "the searched band's" if searched_only else "every lockable band's"
    sources = {
        "ring": "ring/ring*.spice, transients of bias, vco, phase_splitter and clock_mux",
        "window_v": "pump/pump.spice, every pump current within "
                    f"{100 * pump.WINDOW_TOLERANCE:g} % of its mid-rail value",
        "icp_a": "pump/pump.spice, operating points of bias and charge_pump at vctrl = vdd/2",
        "pump": f"pump/pump.spice, DC sweep of vctrl, and pump/pump_lock.spice, operating "
                f"points at {locks} lock voltage",
        "r_ohm": FILTER_RUN, "c1_f": FILTER_RUN, "c2_f": FILTER_RUN,
        "pfd_reset_s": "pfd/pfd.spice, transient of pfd into charge_pump",
        "divider_delay_s": "divider/divider.spice, transient of phase_splitter, "
                           "steering_divider and divider45 at 1 GHz",
        "trim_table": "rtl/pump_trim.svh",
        "noise": "noise/, the noise characterisation at the band searched for 1.0 GHz",
    }
    if "fll" in blocks:
        sources["fll"] = (f"pump/pump_fll.spice, transients of bias and charge_pump, trains of "
                          f"{pump.PACKETS} packets of {pump.PACKET_S * 1e9:g} ns on fll_up and on "
                          f"fll_down with the main pump held and vctrl held at the window's ends "
                          f"and at vdd/2")
    preset_tau = None
    if "preset" in blocks:
        preset_tau = blocks["preset"]["preset_tau_s"]
        sources["preset_tau_s"] = ("preset/preset.spice, transient of bias, charge_pump, "
                                   "loop_filter and vco from each end of the window")
    measured = blocks["ring"]
    return CornerParameters(
        corner=corner, vdd=vdd, temp=temp, window_v=measured["window_v"],
        ring=measured["points"], icp_a=blocks["pump"]["icp_a"],
        r_ohm=blocks["filter"]["r_ohm"], c1_f=blocks["filter"]["c1_f"],
        c2_f=blocks["filter"]["c2_f"], pfd_reset_s=blocks["pfd"]["pfd_reset_s"],
        divider_delay_s=blocks["divider"]["divider_delay_s"], trim_table=blocks["trim_table"],
        f_ref=F_REF, pump=pump_table(blocks["pump"], {"vctrl_v": [], "up_a": [], "down_a": []}),
        preset_tau_s=preset_tau, fll=blocks.get("fll", {}), sources=sources)


def pump_at_lock(params, blocks, header, netlist, folder, corner, vdd, ratios,
                 searched_only=False):
    """Pump currents at the lock voltages, merged into the parameters."""
    at_lock = pump.measure_at(header, netlist, folder / "pump", corner, vdd,
                              lock_voltages(params, ratios, searched_only), log)
    params.pump = pump_table(blocks["pump"], at_lock)
    return at_lock


def print_blocks(blocks, params, figures, ratios=RATIOS, searched_only=False):
    if blocks["pump"]:
        for code in range(len(blocks["pump"]["icp_a"])):
            figures.print(f"icp_trim{code}_ua", blocks["pump"]["icp_a"][code] * 1e6)
            figures.print(f"icp_up_trim{code}_ua", blocks["pump"]["up_a"][code] * 1e6)
            figures.print(f"icp_down_trim{code}_ua", blocks["pump"]["down_a"][code] * 1e6)
    if blocks["filter"]:
        figures.print("r_kohm", blocks["filter"]["r_ohm"] / 1e3)
        figures.print("c1_pf", blocks["filter"]["c1_f"] * 1e12)
        figures.print("c2_pf", blocks["filter"]["c2_f"] * 1e12)
        figures.print("filter_fit_error_pct", 100 * blocks["filter"]["fit_error"])
    if blocks["pfd"]:
        figures.print("pfd_reset_ps", blocks["pfd"]["pfd_reset_s"] * 1e12)
    if blocks["divider"]:
        figures.print("divider_delay_ps", blocks["divider"]["divider_delay_s"] * 1e12)
        figures.print("divider_delay_n8_ps", blocks["divider"]["divider_delay_n8_s"] * 1e12)
    if blocks["ring"]:
        figures.print("ring_points", blocks["ring"]["simulated_points"])
        figures.print("ring_fit_error_pct", 100 * blocks["ring"]["fit_error"])
    if blocks["pump"]:
        figures.print("window_low_v", blocks["pump"]["window_v"][0])
        figures.print("window_high_v", blocks["pump"]["window_v"][1])
    if blocks.get("preset"):
        figures.print("preset_tau_ns", blocks["preset"]["preset_tau_s"] * 1e9)
    if blocks.get("fll") and params is not None:
        for direction in ("up", "down"):
            figures.print(f"fll_{direction}_ua", params.fll_current(direction, params.vdd / 2) * 1e6)
    for name, seconds in blocks["timed"].items():
        figures.print(f"cpu_{name}_s", seconds)
    if params is None:
        return
    for ratio in ratios:
        band, vlock = loop.searched_lock(params, ratio)
        up, down = loop.pump_directions(params, band, vlock)
        figures.print(f"band_n{ratio}", band)
        figures.print(f"vlock_n{ratio}_v", vlock)
        figures.print(f"kvco_n{ratio}_mhz_per_v", loop.ring_gain(params, band, vlock) / 1e6)
        figures.print(f"icp_up_n{ratio}_ua", up * 1e6)
        figures.print(f"icp_down_n{ratio}_ua", down * 1e6)

        # Give no count when only the searched band was closed, since the set is unknown
        if searched_only:
            continue
        bands = loop.lockable_bands(params, ratio)
        figures.print(f"lockable_bands_n{ratio}", len(bands))
        log(f"model: N = {ratio} can lock in bands {[code for code, _ in bands]}")


# Model

def run_margin(params, figures):
    worst = figures.step("phase margin", lambda: loop.worst_margin(params))
    if worst:
        figures.print("phase_margin_deg", worst["phase_margin_deg"])
        figures.print("phase_margin_band", worst["band"])
        figures.print("phase_margin_ratio", worst["ratio"])
        figures.print("phase_margin_vlock_v", worst["vlock_v"])
        figures.print("phase_margin_down", int(worst["direction"] == "down"))
        figures.print("bandwidth_mhz", worst["bandwidth_mhz"])


def run_noise_and_lock(params, params_path, header, netlist, folder, corner, vdd, figures):

    # Measure the noise at the band that the search picks for 1.0 GHz
    def noise_step():
        from characterise import noise as noise_bench
        band, vlock = loop.searched_lock(params, OUTPUT_RATIO)
        return noise_bench.measure(header, netlist, folder / "noise", corner, vdd, band, vlock, log)

    started = cpu_seconds()
    noise = figures.step("noise", noise_step)
    figures.print("cpu_noise_s", cpu_seconds() - started)
    if noise:
        params.noise = noise
        params.to_json(params_path)

        def jitter_step():
            from model import noise as noise_model
            band, vlock = loop.searched_lock(params, OUTPUT_RATIO)
            return noise_model.jitter(params, band, OUTPUT_RATIO, vlock)

        jitter = figures.step("jitter", jitter_step)
        if jitter:
            figures.print("jitter_ps", jitter["total_ps"])
            for name, value in jitter.items():
                if name != "total_ps":
                    figures.print(f"jitter_{name}_ps", value)

    # Close the logic around the model for each ratio
    times = {}
    for ratio in RATIOS:
        times[ratio] = figures.step(f"lock time N = {ratio}", lambda: lock_time(params_path, ratio))
        if times[ratio] is not None:
            figures.print(f"lock_time_n{ratio}_us", times[ratio])
    if all(value is not None for value in times.values()):
        figures.print("lock_time_us", max(times.values()))


def main():
    environment.report_cpu_time()
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--compare", action="store_true",
                        help="go on to the phase step on the transistor loop")
    arguments = parser.parse_args()
    name = "compare" if arguments.compare else "model"
    header, netlist, folder, corner, vdd = environment.signoff_environment(name)
    if "SIGNOFF_TEMP" not in os.environ:
        raise SystemExit(f"{name} bench: SIGNOFF_TEMP not set")
    temp = float(os.environ["SIGNOFF_TEMP"])
    started, cpu_started = time.time(), cpu_seconds()
    figures = Figures()
    log(f"model: corner {corner}, vdd {vdd:g} V, folder {folder}")

    # Measure every block, then build the corner's parameters
    # The step runs at N = 10 alone on the searched band and never presets, so the compare
    # bench closes the ring and the pump on that band alone and leaves out the preset run
    searched_only = arguments.compare
    ratios = (OUTPUT_RATIO,) if searched_only else RATIOS
    blocks = characterise(header, netlist, folder, corner, vdd, figures, ratios,
                          with_preset=not searched_only, searched_only=searched_only)
    params_path = folder / "params.json"
    params = figures.step("parameters", lambda: parameters(
        blocks, corner, vdd, temp, searched_only))
    if params:
        started_lock = cpu_seconds()
        if figures.step("pump at lock", lambda: pump_at_lock(
                params, blocks, header, netlist, folder, corner, vdd, ratios,
                searched_only)) is None:
            params = None
        blocks["timed"]["pump_at_lock"] = cpu_seconds() - started_lock
    if params:
        params.to_json(params_path)
    figures.step("block figures", lambda: print_blocks(
        blocks, params, figures, ratios, searched_only))
    log(f"model: characterisation took {(cpu_seconds() - cpu_started) / 60:.1f} CPU minutes")

    if params:
        # Leave margin, noise and lock time to the model bench, since the step needs none of them
        if not arguments.compare:
            run_margin(params, figures)
            figures.step("noise and lock time", lambda: run_noise_and_lock(
                params, params_path, header, netlist, folder, corner, vdd, figures))
            figures.step("fallback", lambda: run_fallback(params_path, figures))
        else:
            def compare_step():
                import compare
                compared = compare.run(params, header, netlist, folder / "compare", vdd, corner)
                for key, value in compared.items():
                    figures.print(key, value)

            figures.step("compare", compare_step)

    figures.print("run_minutes", (time.time() - started) / 60)
    if figures.failures:
        log(f"model: failed steps: {', '.join(figures.failures)}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
