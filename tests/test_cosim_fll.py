"""Tests of the co-simulation wrapper's start in the fallback."""
import subprocess
from pathlib import Path

import pytest

# Import the model package first, because benches/model.py would shadow it
from model.fll_table import read_fll_table
import cosim  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
TESTBENCH = Path(__file__).resolve().parent / "cases" / "fll_start_tb.sv"
RESET_RELEASE_NS = 5.0
START_NS = 100.0
FB_PERIOD_NS = 10.3
REF_NS = 10.0
FIRST_EDGE_CYCLES = 6


def pin_bit(name):
    return len(cosim.TO_CORE) - 1 - cosim.TO_CORE.index(name)


def run_wrapper(folder, band, five, error, end_ns):
    """Rising edges of fb with the two fallback pins at each, as (time_ns, up, down)."""
    cosim.write_schedule(folder / "cosim_writes.svh", [], RESET_RELEASE_NS)
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    target = folder / "fll_start.vvp"
    options = cosim.fll_start_parameters(band, five, error, START_NS)
    subprocess.run(["iverilog", "-g2012", "-s", "pll_control_cosim", "-s", "fll_start_tb", *options,
                    f"-Pfll_start_tb.FB_HALF_NS={FB_PERIOD_NS / 2}", f"-Pfll_start_tb.END_NS={end_ns}",
                    "-I", str(ROOT / "rtl"), "-I", str(folder), "-o", str(target),
                    *sources, str(cosim.WRAPPER), str(TESTBENCH)], check=True)
    output = subprocess.run(["vvp", "-n", str(target)], capture_output=True, text=True, check=True,
                            cwd=folder).stdout
    assert "done" in output
    edges = []
    for line in output.splitlines():
        if line.startswith("fb "):
            _, time_ns, bits = line.split()
            assert len(bits) == len(cosim.TO_CORE) and set(bits) <= {"0", "1"}, line
            value = int(bits, 2)
            edges.append((float(time_ns), value >> pin_bit("fll_up") & 1, value >> pin_bit("fll_down") & 1))
    return edges


@pytest.mark.parametrize("band, five, error", [(12, 1, -5), (20, 0, 9), (3, 1, 70), (25, 0, -256)])
def test_start_in_the_fallback(tmp_path, band, five, error):
    table = read_fll_table(ROOT / "rtl" / "fll_table.svh")
    length = min(abs(error), 127) * table[10 if five else 8][band]
    print(f"starting in the fallback on band {band}, five {five}, error {error}: "
          f"a packet of {length} fb cycles expected")
    end_ns = RESET_RELEASE_NS + START_NS + (length + 60) * FB_PERIOD_NS
    edges = run_wrapper(tmp_path, band, five, error, end_ns)

    # Count the rising fb edges with the packet's pin high
    pin, other = (1, 2) if error < 0 else (2, 1)
    high = [edge for edge in edges if edge[pin]]
    assert high, "the packet pin never rose"
    assert not any(edge[other] for edge in edges), "the other fallback pin rose"
    first = edges.index(high[0])
    assert all(edge[pin] for edge in edges[first:first + len(high)]), "the packet pin fell and rose again"
    start_ns = RESET_RELEASE_NS + START_NS
    delay = (high[0][0] - start_ns) / REF_NS
    print(f"packet from {high[0][0]:.1f} ns, {delay:.1f} reference cycles after the start, "
          f"{len(high)} fb edges long")
    assert 0 < delay <= FIRST_EDGE_CYCLES
    assert len(high) == length


def test_start_parameters_refuse_bad_values():
    with pytest.raises(ValueError):
        cosim.fll_start_parameters(32, 1, 3, 100.0)
    with pytest.raises(ValueError):
        cosim.fll_start_parameters(4, 2, 3, 100.0)
    with pytest.raises(ValueError):
        cosim.fll_start_parameters(4, 1, 1.5, 100.0)
    assert "-Ppll_control_cosim.FLL_ERROR=-7" in cosim.fll_start_parameters(4, 0, -7, 50)
