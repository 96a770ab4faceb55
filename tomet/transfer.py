# ============================================================================
# transfer.py    trim transfer figures from measured offsets
# ============================================================================

from tomet.search import bisect_from

RESOLUTION = 0.05e-3
ZERO_STEP  = 0.5e-3     # first step out from zero for the code-0 offset
STEP       = 0.2e-3     # first step out from each code's guess

# Adjacent pairs that change the most bits, and the top of the range where
# the steps are largest, on both sides of zero
CARRIES = [(0, 1), (1, 2), (3, 4), (7, 8), (15, 16), (31, 32)]
TOP = [(60, 61), (61, 62), (62, 63)]
PAIRS = CARRIES + TOP + [(-high, -low) for low, high in CARRIES + TOP]
TOP_PAIRS = TOP + [(-high, -low) for low, high in TOP]
CODES = sorted({code for pair in PAIRS for code in pair})
REFERENCE_CODES = (-63, 0, 63)


def steps(offsets):
    """Fall of the offset across each measured pair, in volts."""
    return {pair: offsets[pair[0]] - offsets[pair[1]] for pair in PAIRS}


def trim_figures(offsets, reference):
    """offsets: offset at each code of CODES; reference: at -63, 0 and 63 at the trim point."""
    missing = [code for code in CODES if code not in offsets]
    if missing:
        raise KeyError(f"no offset measured at codes {missing}")
    missing = [code for code in REFERENCE_CODES if code not in reference]
    if missing:
        raise KeyError(f"no trim-point offset measured at codes {missing}")

    fall = steps(offsets)
    span = offsets[-63] - offsets[63]
    reference_span = reference[-63] - reference[63]
    if reference_span <= 0:
        raise ValueError(f"trim span at the trim point is {reference_span * 1e3:+.3f} mV, not positive")
    return {
        "step_mv": max(abs(step) for step in fall.values()) * 1e3,
        "top_step_mv": max(abs(fall[pair]) for pair in TOP_PAIRS) * 1e3,
        "least_step_mv": min(fall.values()) * 1e3,
        "range_up_mv": (offsets[0] - offsets[63]) * 1e3,
        "range_down_mv": (offsets[-63] - offsets[0]) * 1e3,
        "kappa": span / reference_span - 1,
        "offset_code0_mv": offsets[0] * 1e3,
        "code0_shift_mv": (offsets[0] - reference[0]) * 1e3,
    }


def measure_offsets(bench, codes, resolution=RESOLUTION, step=STEP):
    """Offset at each code, in rising code order, each guessed from the codes before it.

    Each code is read in a run of its own from the operating point, so no
    code leaves its bias on the next. The guess takes the mean change per
    code so far, which a carry misses by a fraction of a millivolt and full
    scale by a few; the search steps out from it, so a close guess costs few
    decisions and a far one is still found.
    """
    offsets = {}
    bench.restart()
    bench.set_code(0, 0.0)
    # Code 0 is read four times finer, because its shift from the trim
    # point is held to 0.05 mV.
    offsets[0] = bisect_from(bench.decide, 0.0, ZERO_STEP, resolution / 4)
    for direction in (1, -1):
        previous, slope = 0, -0.7e-3 * direction
        for code in sorted((c for c in codes if c * direction > 0), key=abs):
            guess = offsets[previous] + slope * (code - previous)
            if -code in offsets:
                # the far side's code of the same size mirrors this one
                # within about 0.2 mV at full scale
                guess = 2 * offsets[0] - offsets[-code]
            bench.restart()
            bench.set_code(code, guess)
            offsets[code] = bisect_from(bench.decide, guess, step, resolution)
            slope = (offsets[code] - offsets[0]) / code
            previous = code
    return offsets
