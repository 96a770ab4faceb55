#!/usr/bin/env python3
# ============================================================================
# offset.py    offset, trim search and residual of one part
# ============================================================================

import argparse
import multiprocessing
import os
import sys
from concurrent.futures import ProcessPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from tomet.model import (BITS, CODE_MAX, MIDPOINT, POWERS, TRANSFER_CODES, SideTransfer, bit_probability,
                         set_bits, shannon_entropy)
from tomet.ngspice import SimulationError
from tomet.search import (MeasurementError, TrimRangeError, bisect_from, bisect_near,
                          find_trim_code, nearer_residual, smaller_residual)
from tomet.sensitivity import balanced_noise, nominal_header
from tomet.tilebench import TRIM_POINT, InjectionBench

RESIDUAL_WINDOW  = 1.0e-3

# First steps out from each guess, about the scatter expected about it: the
# untrimmed offset about zero (sigma about 5 mV), the corner's residual
# about the trim point's (drift under 1 mV), the corner's untrimmed offset
# about the moved residual (kappa times the correction), and the repeat.
UNTRIMMED_STEP   = 2e-3
CORNER_STEP      = 0.3e-3
DRIFT_STEP       = 0.15e-3
REPEAT_STEP      = 0.05e-3

# Model check. The code's own bits set its change one for one. The
# midpoint and the other bits below 32 reach it only through the fit of E,
# at up to half their error for codes below 32, and bit 5 and full scale
# at under a thirtieth, so those are bisected coarser.
MODEL_FINE       = 0.1e-3
MODEL_OTHER      = 0.2e-3
MODEL_TOP        = 1.0e-3

# Offset change per trim code at the trim point (trim_dac, about 39 mV over
# 63 codes at tt), which only picks the code that the search starts from.
UNIT_GUESS       = 0.61e-3

# Residuals at the trim point are bisected finer than the 0.1 mV of an
# untrimmed offset, because they are held to 0.6 mV.
RESIDUAL_RESOLUTION = 0.05e-3

# Every decision is the first after the operating point. Seven clocked
# cycles before each would cost about 190 CPU minutes over the 120 parts and
# corners, where the sign-off allows 100, so the clocked reading is listed
# as pending.
FIRST_CYCLE = 0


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
    """The model's residual at the chosen code, from the part's own bit weights.

    The change at the code is the law of the model's transfer, taken from
    this part's own bits, midpoint and full scale on the code's side. Each
    is bisected out from a guess that the part's changes so far give, and
    the chosen code's own change is the residual already bisected. A code
    that is itself a bit, the midpoint or full scale is exact by the law,
    so no decision is made for it, nor at code 0. This tests the law and
    the residual sum on every part, not the offset spread or the choice of
    code. A linear read is not used, because the legs' current acts
    through the whole decision and an early read saw only about 0.8 of it.
    """
    magnitude = abs(code)
    if magnitude in (0,) + TRANSFER_CODES:
        return residual
    side = 1 if code > 0 else -1
    own = set_bits(magnitude)
    changes = {magnitude: residual - untrimmed}

    def bisect(known, guess, resolution):
        bench.set_code(side * known)
        changes[known] = bisect_from(bench.decide, untrimmed + guess, resolution, resolution) - untrimmed

    # ---- bits ----
    unit = (residual - untrimmed) / magnitude
    for bit in own + [bit for bit in range(BITS) if bit not in own]:
        resolution = MODEL_FINE if bit in own else MODEL_TOP if bit == BITS - 1 else MODEL_OTHER
        bisect(1 << bit, unit * (1 << bit), resolution)
        measured = [power for power in POWERS[:-1] if power in changes]
        if measured:
            unit = sum(changes[power] for power in measured) / sum(measured)

    # ---- midpoint and full scale ----
    # Both are guessed with the chosen code's own growth over its bit sum.
    growth = changes[magnitude] / sum(changes[1 << bit] for bit in own)
    bisect(MIDPOINT, growth * sum(changes[1 << bit] for bit in set_bits(MIDPOINT)), MODEL_OTHER)
    bisect(CODE_MAX, changes[MIDPOINT] + growth * changes[1 << (BITS - 1)], MODEL_TOP)

    law = SideTransfer(side, {known: changes[known] for known in TRANSFER_CODES})
    return untrimmed + law.change(magnitude)


def frozen_entropy(folder, header, netlist, residual):
    """Noise estimate at the corner, and the entropy of the frozen-trim residual.

    The noise is that of the nominal part at the run's corner. The DC
    operating point of a mismatched part, with the latch held in evaluate,
    settled resolved on 15 of 120 runs at its own code and on 7 of those
    15 at code 0 as well, and a nodeset of A and B at 0.3 to 0.75 V did
    not help seed 18 at tt. On the parts that balanced, the estimate moved
    by under 0.3 % from part to part. The noise deck runs in a process of
    its own, because a second circuit in this one would be refused while
    the bench is open.
    """
    with ProcessPoolExecutor(max_workers=1, mp_context=multiprocessing.get_context("spawn")) as pool:
        noise, split = pool.submit(balanced_noise, folder, nominal_header(folder, header),
                                   netlist).result()
    return {
        "noise_mv": noise * 1e3,
        "noise_split_mv": split * 1e3,
        "entropy": shannon_entropy(bit_probability(residual, noise)),
    }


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

    figures.update(frozen_entropy(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"],
                                  os.environ["SIGNOFF_NETLIST"], corner_residual))
    return figures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--baseline", action="store_true",
                        help="pre-charge to VDD (SUBVDD = 0), untrimmed offset only")
    options = parser.parse_args()

    corner = (float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"]))
    bench = InjectionBench(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"],
                           os.environ["SIGNOFF_NETLIST"], subvdd=not options.baseline, warm_up=FIRST_CYCLE)
    try:
        figures = measure(bench, corner, options.baseline)
    except (SimulationError, MeasurementError) as error:
        print(f"offset bench failed: {error}", file=sys.stderr)
        return 1
    finally:
        bench.close()

    figures["coupling_ratio"] = bench.ratio
    figures["decisions"] = bench.decisions
    figures["runs"] = bench.runs
    figures["slow_decisions"] = bench.slow_decisions
    figures["simulation_cpu_s"] = bench.cpu
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
