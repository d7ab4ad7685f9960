"""Cases of the logic bench, by name."""

RINGS = ("slow", "typical", "fast")
RATIOS = (10, 8)
SWEEP_POINTS = 8
SCALE_FIRST = 0.75
SCALE_LAST = 1.30
SCALE_STEP = 0.005
DITHER_RINGS = ("slow", "fast")
STOP_MOMENTS = ("correction", "window", "first_correction", "after_step")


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
    cases += fallback_table()
    return cases


def fallback_table():
    """Cases of the frequency-locked fallback."""
    cases = [(f"fll_force_{phase}", "fll_force", {"phase": phase})
             for phase in ("wait", "search", "tracking")]
    cases += [
        ("fll_entry_losses", "fll_losses", {"held": False}),
        ("fll_losses_cleared", "fll_losses", {"held": True}),
    ]
    for ring in DITHER_RINGS:
        for ratio in RATIOS:
            cases.append((f"fll_dither_drawn_{ring}_{ratio}", "fll_dither", {"ring": ring, "ratio": ratio}))
    cases += [(f"fll_stop_{moment}", "fll_stop", {"moment": moment}) for moment in STOP_MOMENTS]
    cases += [
        ("fll_reference_gap", "fll_reference_gap", {}),
        ("fll_restart", "fll_restart", {}),
    ]
    for ratio in RATIOS:
        for scale in scales():
            cases.append((f"fll_sweep_{ratio}_{round(1000 * scale):04d}", "fll_sweep",
                          {"ratio": ratio, "scale": scale}))
    return cases


def names():
    return [name for name, _, _ in table()]
