#!/usr/bin/env python3
# ============================================================================
# offset.py    offset, trim search and residual of one part
# ============================================================================

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from tomet.model import Transfer, change_between
from tomet.ngspice import SimulationError
from tomet.search import (MeasurementError, TrimRangeError, bisect_from, bisect_near,
                          find_trim_code, nearer_residual, smaller_residual)
from tomet.tilebench import TRIM_POINT, InjectionBench

RESIDUAL_WINDOW  = 1.0e-3

# First steps out from each guess, about the scatter expected about it: the
# untrimmed offset about zero (sigma about 5 mV), the corner's residual
# about the trim point's (drift under 1 mV), the corner's untrimmed offset
# about the moved residual (kappa times the correction), the repeat, and
# the model check's codes about the chosen code's own step.
UNTRIMMED_STEP   = 2e-3
CORNER_STEP      = 0.3e-3
DRIFT_STEP       = 0.15e-3
REPEAT_STEP      = 0.05e-3
BRACKET_STEP     = 0.25e-3

# Offset change per trim code at the trim point (trim_dac, about 39 mV over
# 63 codes at tt), which only picks the code that the search starts from.
UNIT_GUESS       = 0.61e-3

# Residuals at the trim point are bisected finer than the 0.1 mV of an
# untrimmed offset, because they are held to 0.6 mV.
RESIDUAL_RESOLUTION = 0.05e-3


def trimmed(bench, untrimmed):
    def residual_at(code):
        bench.set_code(code)
        return bisect_near(bench.decide, 0.0, RESIDUAL_WINDOW, RESIDUAL_RESOLUTION)

    try:
        pair = find_trim_code(bench.decide_at_code, start=round(untrimmed / UNIT_GUESS))
    except TrimRangeError as error:
        print(f"note: {error}", file=sys.stderr)
        return smaller_residual((error.code, error.neighbour), residual_at)
    return nearer_residual(pair, bench.set_code, bench.decide, RESIDUAL_WINDOW,
                           RESIDUAL_RESOLUTION)


def model_residual(bench, untrimmed, code, residual):
    """The model's residual at the chosen code, from the part's own transfer.

    The model interpolates the change at a code from the changes at the
    single-bit or full codes that bracket it, so only those are measured, on
    this part, each bisected to 0.1 mV out from the code-0 offset plus the
    change that the chosen code's own per-unit step predicts. A linear read
    of the early split is not used here, because the legs' current acts
    through the whole decision and an early read saw only about 0.8 of it.
    This tests the model's transfer law and residual sum on every part, not
    its offset spread or its choice of code. At code 0 the model's residual
    is the untrimmed offset itself, so no decision is made.
    """
    if code == 0:
        return untrimmed
    per_unit = (residual - untrimmed) / code
    changes = {}
    for known in Transfer.bracket(code):
        bench.set_code(known)
        guess = untrimmed + per_unit * known
        changes[known] = bisect_from(bench.decide, guess, BRACKET_STEP) - untrimmed
    bench.set_code(code)
    return untrimmed + change_between(code, changes)


def measure(bench, corner, baseline):
    figures = {}

    # ---- trim point ----
    bench.set_code(0)
    untrimmed = bisect_from(bench.decide, 0.0, UNTRIMMED_STEP)
    figures["untrimmed_trim_point_mv"] = untrimmed * 1e3
    if baseline:
        figures["untrimmed_mv"] = untrimmed * 1e3
        return figures

    code, residual = trimmed(bench, untrimmed)
    figures["trim_code"] = code
    figures["residual_trim_point_mv"] = residual * 1e3

    # ---- model at the trim point ----
    if corner == TRIM_POINT:
        figures["model_residual_mv"] = model_residual(bench, untrimmed, code, residual) * 1e3
        figures["model_error_mv"] = abs(figures["model_residual_mv"] - residual * 1e3)

    # ---- corner, code frozen ----
    # The corner's untrimmed offset is looked for where the residual moved.
    corner_untrimmed, corner_residual = untrimmed, residual
    if corner != TRIM_POINT:
        bench.set_conditions(*corner)
        bench.set_code(code)
        corner_residual = bisect_from(bench.decide, residual, CORNER_STEP)
        bench.set_code(0)
        corner_untrimmed = bisect_from(bench.decide, untrimmed + corner_residual - residual,
                                       DRIFT_STEP)
        bench.set_conditions(*TRIM_POINT)
    figures["untrimmed_mv"] = corner_untrimmed * 1e3
    figures["residual_mv"] = abs(corner_residual) * 1e3
    figures["residual_signed_mv"] = corner_residual * 1e3
    figures["residual_move_mv"] = (corner_residual - residual) * 1e3
    figures["correction_mv"] = (untrimmed - residual) * 1e3
    figures["corner_correction_mv"] = (corner_untrimmed - corner_residual) * 1e3
    figures["drift_mv"] = (corner_untrimmed - untrimmed) * 1e3

    # ---- same draw after the corner ----
    # At the trim point no other conditions were visited, so there is
    # nothing to repeat.
    if corner != TRIM_POINT:
        bench.set_code(0)
        again = bisect_from(bench.decide, untrimmed, REPEAT_STEP)
        figures["trim_point_repeat_mv"] = abs(again - untrimmed) * 1e3
    return figures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--baseline", action="store_true",
                        help="pre-charge to VDD (SUBVDD = 0), untrimmed offset only")
    options = parser.parse_args()

    corner = (float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"]))
    bench = InjectionBench(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"],
                           os.environ["SIGNOFF_NETLIST"], subvdd=not options.baseline)
    try:
        figures = measure(bench, corner, options.baseline)
    except (SimulationError, MeasurementError) as error:
        print(f"offset bench failed: {error}", file=sys.stderr)
        return 1
    finally:
        bench.close()

    figures["coupling_ratio"] = bench.ratio
    figures["transients"] = bench.transients
    figures["slow_decisions"] = bench.slow_decisions
    figures["transient_cpu_ms"] = 1e3 * bench.cpu / bench.transients
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
