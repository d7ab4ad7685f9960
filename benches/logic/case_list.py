"""Cases of the logic bench, by name."""

RINGS = ("slow", "typical", "fast")
RATIOS = (10, 8)
SWEEP_POINTS = 8
SCALE_FIRST = 0.75
SCALE_LAST = 1.30
SCALE_STEP = 0.005


def scales():
    """Ring scales from SCALE_FIRST to SCALE_LAST in SCALE_STEP, as exact thousandths."""
    first, last, step = (round(1000 * value) for value in (SCALE_FIRST, SCALE_LAST, SCALE_STEP))
    return [thousandths / 1000 for thousandths in range(first, last + 1, step)]


def table():
    """(name, case, arguments) of every case, in the order they run."""
    cases = [("registers", "registers", {})]
    for ring in RINGS:
        for ratio in RATIOS:
            cases.append((f"cold_start_{ring}_{ratio}", "cold_start", {"ring": ring, "ratio": ratio}))
    cases += [
        ("unreachable_slow", "unreachable", {"direction": "slow"}),
        ("unreachable_fast", "unreachable", {"direction": "fast"}),
        ("end_code_reachable", "end_code", {"reachable": True}),
        ("end_code_unreachable", "end_code", {"reachable": False}),
        ("retry", "retry", {}),
    ]
    for ratio in RATIOS:
        for point in range(SWEEP_POINTS):
            cases.append((f"offset_sweep_{ratio}_{point}", "offset_sweep", {"ratio": ratio, "point": point}))
    for ratio in RATIOS:
        for scale in scales():
            cases.append((f"ring_sweep_{ratio}_{round(1000 * scale):04d}", "ring_sweep",
                          {"ratio": ratio, "scale": scale}))
    cases += [
        ("reference_loss", "reference_loss", {}),
        ("frequency_jump", "frequency_jump", {}),
        ("write_five", "write_five", {}),
        ("write_restart", "write_restart", {}),
        ("reset_mid_search", "reset_mid_search", {}),
        ("band_override", "band_override", {}),
        ("bypass_enable", "bypass_enable", {}),
        ("bypass_reference_lost", "bypass_reference_lost", {}),
        ("writes_before_reference", "writes_before_reference", {}),
        ("writes_while_reference_lost", "writes_while_reference_lost", {}),
        ("bypass_write_before_return", "bypass_write_before_return", {}),
        ("reference_slowdown", "reference_slowdown", {}),
        ("restart_sweep", "restart_sweep", {}),
    ]
    return cases


def names():
    return [name for name, _, _ in table()]
