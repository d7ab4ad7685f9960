"""Expected band choice and lock from the plant."""
import math

COUNT_CYCLES = 64


def expected_counts(ring, ratio, vctrl, f_ref, ring_scale=1.0, cycles=COUNT_CYCLES):
    """Divided edges that a window of `cycles` reference periods holds at each code."""
    if ratio <= 0 or f_ref <= 0 or ring_scale <= 0:
        raise ValueError("ratio, reference and ring scale must be positive")
    return {code: cycles * ring_scale * ring.frequency(code, vctrl) / (ratio * f_ref)
            for code in ring.codes}


def choice_excess(chosen, counts, target=COUNT_CYCLES):
    """How much farther from the target the chosen code's count lies than the best code's."""
    if chosen not in counts:
        raise ValueError(f"code {chosen} has no expected count")
    best = min(abs(count - target) for count in counts.values())
    return abs(counts[chosen] - target) - best


def choice_is_right(chosen, counts, target=COUNT_CYCLES):
    """Whether a search that counts each code to within one edge could choose `chosen`.

    Each measured count lies within one edge of the expected count, so two
    codes can swap places only when their distances from the target differ
    by less than two edges.
    """
    return choice_excess(chosen, counts, target) < 2.0


def phase_settled(offsets_s, limit_s, cycles):
    """Whether the last `cycles` reference-to-fb offsets all lie within limit_s."""
    if cycles <= 0 or limit_s <= 0:
        raise ValueError("cycles and limit must be positive")
    tail = [offset for offset in offsets_s[-cycles:] if offset is not None]
    if len(tail) < cycles:
        raise ValueError(f"{len(tail)} offsets, need {cycles}")
    if not all(math.isfinite(offset) for offset in tail):
        raise ValueError("an offset is not a number")
    return max(abs(offset) for offset in tail) <= limit_s
