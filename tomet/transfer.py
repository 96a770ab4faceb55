# ============================================================================
# transfer.py    trim transfer figures from measured offsets
# ============================================================================

from tomet.search import bisect_near, bisect_offset

RESOLUTION = 0.05e-3
WINDOW     = 2e-3

# Adjacent pairs that change the most bits, on both sides of zero
CARRIES = [(0, 1), (1, 2), (3, 4), (7, 8), (15, 16), (31, 32), (62, 63)]
PAIRS = CARRIES + [(-high, -low) for low, high in CARRIES]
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
        "least_step_mv": min(fall.values()) * 1e3,
        "range_up_mv": (offsets[0] - offsets[63]) * 1e3,
        "range_down_mv": (offsets[-63] - offsets[0]) * 1e3,
        "kappa": span / reference_span - 1,
        "offset_code0_mv": offsets[0] * 1e3,
        "code0_shift_mv": (offsets[0] - reference[0]) * 1e3,
    }


def measure_offsets(bench, codes, resolution=RESOLUTION, window=WINDOW):
    """Offset at each code, in rising code order, each bracket from its neighbour."""
    offsets = {}
    bench.set_code(0)
    offsets[0] = bisect_offset(bench.decide, resolution=resolution)
    for direction in (1, -1):
        previous, guess_step = 0, None
        for code in sorted((c for c in codes if c * direction > 0), key=abs):
            bench.set_code(code)
            slope = guess_step if guess_step is not None else -0.6e-3 * direction
            guess = offsets[previous] + slope * (code - previous)
            offsets[code] = bisect_near(bench.decide, guess, window, resolution)
            guess_step = (offsets[code] - offsets[previous]) / (code - previous)
            previous = code
    return offsets
