"""Loop figures of the logic bench."""
from pathlib import Path

from model.parameters import CornerParameters, Ring

ROOT = Path(__file__).resolve().parents[2]
RING_FOLDER = ROOT / "tests" / "cases"

# The fallback's packet table is made for the drawn ring, so the cases that
# judge its gain run on the drawn ring's own tables.
DRAWN_RING_FOLDER = RING_FOLDER / "drawn_ring"

# These figures are the bench's own inputs, typed from the README's loop
# figures. They are not simulated and stand for no corner.
PUMP_A = 70e-6
TRIM_STEP = 0.125
R_OHM = 15e3
C1_F = 20e-12
C2_F = 0.36e-12
PFD_RESET_S = 300e-12
DIVIDER_DELAY_S = 0.5e-9

# The fallback's current, typed from the architecture's "about 4 uA" in the
# same way. It stands for no measured pump.
FLL_CURRENT_A = 4e-6

# Supply, temperature and pump window that go with each ring table
SUPPLIES = {
    "slow": (1.71, 125.0, (0.45, 1.26)),
    "typical": (1.80, 27.0, (0.45, 1.35)),
    "fast": (1.89, -40.0, (0.45, 1.44)),
}


def ring_table(name, folder=RING_FOLDER):
    return Ring.from_csv(Path(folder) / f"ring_{name}.csv")


def bench_parameters(name, folder=RING_FOLDER, supply=None):
    """CornerParameters of the bench around one ring table, at its own supply or another's."""
    supply = supply or name
    if name not in SUPPLIES or supply not in SUPPLIES:
        raise ValueError(f"no ring named {name!r} or {supply!r}, only {sorted(SUPPLIES)}")
    vdd, temp, window = SUPPLIES[supply]
    source = "logic bench input typed from the README, not a simulation"
    return CornerParameters(
        corner=name, vdd=vdd, temp=temp, window_v=window, ring=ring_table(name, folder),
        icp_a=[PUMP_A * (1 - TRIM_STEP * code) for code in range(4)],
        r_ohm=R_OHM, c1_f=C1_F, c2_f=C2_F, pfd_reset_s=PFD_RESET_S,
        divider_delay_s=DIVIDER_DELAY_S, trim_table=[0] * 32,
        sources={"ring": f"tests/cases/ring_{name}.csv", "loop": source})
