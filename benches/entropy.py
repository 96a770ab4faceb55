#!/usr/bin/env python3
# ============================================================================
# entropy.py    model parameters at the corner, median entropy
# ============================================================================

import os
import sys
import time

import numpy

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from tomet.model import (BITS, CODE_MAX, MIDPOINT, TRANSFER_CODES, ModelError, Parameters, Transfer, draw,
                         landing_kappa, landing_step)
from tomet.ngspice import SimulationError
from tomet.search import MeasurementError, bisect_from
from tomet.sensitivity import (SHARE_CODES, TRIM_TERMS, LinearRead, decision_noise, group_figures, latch_devices,
                               correction_scatter, read_offsets, read_shares, sensitivities, term_groups,
                               trim_devices, trim_moves)
from tomet.tilebench import TRIM_POINT, WARM_UP, InjectionBench

RESOLUTION      = 0.05e-3
CLOCKED_CODES   = (8, MIDPOINT, CODE_MAX)
READ_STEP       = 0.05e-3   # first step out from a linear read
FALLBACK_STEP   = 0.5e-3    # first step out from a guess that was not read

CODES = TRANSFER_CODES + tuple(-code for code in TRANSFER_CODES)

# The devices that scale every leg are read at bit 4 alone, large enough
# that the read's own error is far below the move and small enough that
# the expansion of the trim step stays under a tenth.
SCALING_CODE = 16


def offsets_at(bench, reader, codes, expected=None):
    """Offset at each code from a linear read, bisected at the share codes, and the reads.

    expected holds offsets of the same codes at the trim point, which guess
    the reads at the corner. A read that does not settle leaves the guess,
    with a wider first step, and no read for that code, and is bisected.
    """
    offsets, reads = {0: reader.offset}, {0: reader.offset}
    for side in (1, -1):
        previous = 0
        for code in sorted((code for code in codes if code * side > 0), key=abs):
            bench.set_code(code)
            if expected is not None:
                start = offsets[0] + expected[code] - expected[0]
            else:
                slope = (offsets[previous] - offsets[0]) / previous if previous else -0.6e-3 * side
                start = offsets[0] + slope * code
            try:
                guess, step = reader.read(start), READ_STEP
                reads[code] = guess
            except MeasurementError as error:
                print(f"note: code {code:+d}: {error}", file=sys.stderr)
                guess, step = start, FALLBACK_STEP
            offsets[code] = guess
            if abs(code) in SHARE_CODES or code not in reads:
                offsets[code] = bisect_from(bench.decide, guess, step, RESOLUTION)
            previous = code
    bench.set_code(0)
    offsets[0] = bisect_from(bench.decide, reader.offset, READ_STEP, RESOLUTION)
    return offsets, reads


def clocked_offsets(bench, first):
    """Offsets of the clocked tile at every code of first, and the ratios read.

    The clocked tile is read at code 0 and at CLOCKED_CODES on each side,
    each code in a run of its own from the operating point. Every other
    code takes its first-decision change times the clocked-over-first ratio
    of its side, a line in the code fitted to those reads. A code read in a
    clocked run costs about twenty first decisions.
    """
    bench.warm_up = WARM_UP
    bench.restart()
    bench.set_code(0, first[0])
    zero = bisect_from(bench.decide, first[0], READ_STEP, RESOLUTION / 4)
    offsets, ratios, fit_error = {0: zero}, {}, 0.0
    for side in (1, -1):
        growth = 1.05
        for code in CLOCKED_CODES:
            change = first[side * code] - first[0]
            guess = zero + growth * change
            bench.set_code(side * code, guess)
            clocked = bisect_from(bench.decide, guess, 4 * RESOLUTION, RESOLUTION)
            growth = ratios[side * code] = (clocked - zero) / change
        slope, intercept = numpy.polyfit(CLOCKED_CODES, [ratios[side * code] for code in CLOCKED_CODES], 1)
        for code in first:
            if code * side > 0:
                offsets[code] = zero + (intercept + slope * abs(code)) * (first[code] - first[0])
        for code in CLOCKED_CODES:
            read = zero + ratios[side * code] * (first[side * code] - first[0])
            fit_error = max(fit_error, abs(offsets[side * code] - read))
    bench.warm_up = 0
    bench.restart()
    bench.set_code(0)
    return offsets, ratios, fit_error


def characterise(bench, devices, trim, codes, expected=None):
    """Mismatch moves, trim offsets and correction moves of the part at the present conditions.

    Each is read in the first decision after an operating point, because a
    device parameter takes effect only in a new run, and some 150 runs of
    seven clocked cycles would cost about 35 CPU minutes a corner. The
    correction moves are the legs' own, each at its bit's code, and
    those of the scaling devices at SCALING_CODE. A leg's move is scaled
    from the linear read to the bisection by side B's read share. The
    scaling devices' moves are left as read, because the evaluate
    switches' move at code 0 is read with the latch and is not a leg
    current.
    """
    bench.set_code(0)
    reader = LinearRead(bench)
    moves = sensitivities(bench, reader, devices)
    offsets, reads = offsets_at(bench, reader, codes, expected)
    shares = read_shares(offsets, reads)
    offsets = read_offsets(offsets, reads, shares, [abs(code) for code in codes if abs(code) not in SHARE_CODES])
    if trim is None:
        return moves, offsets, None

    legs, scaling = trim
    legs_moved = []
    for bit, leg in enumerate(legs):
        code = 1 << bit
        base = reads.get(code)
        if base is None:
            bench.set_code(code)
            base = reads[code] = reader.read(offsets[code])
        legs_moved.append(trim_moves(bench, reader, [leg], code, base) / shares[1])
    scaled = trim_moves(bench, reader, scaling, SCALING_CODE, reads[SCALING_CODE])
    return moves, offsets, {"share": shares[1], "legs": numpy.array(legs_moved), "scaling": scaled}


def measure(folder, header, netlist, corner):
    figures = {}
    noise = decision_noise(folder, header, netlist)

    bench = InjectionBench(folder, header, netlist, warm_up=0)
    try:
        devices = latch_devices(bench.session)
        trim = trim_devices(bench.session)

        # ---- trim point ----
        # The correction's own move is zero at the trim point, so its reads
        # are left out there.
        at_corner = corner != TRIM_POINT
        moves, first, reads = characterise(bench, devices, trim if at_corner else None, CODES)
        offsets, ratios, fit_error = clocked_offsets(bench, first)

        # ---- corner, same part ----
        corner_moves, corner_first, corner_reads, corner_offsets = moves, first, reads, offsets
        corner_ratios, corner_fit_error = ratios, fit_error
        if at_corner:
            bench.set_code(0)
            bench.set_conditions(*corner)
            corner_moves, corner_first, corner_reads = characterise(bench, devices, trim, CODES, first)
            corner_offsets, corner_ratios, corner_fit_error = clocked_offsets(bench, corner_first)
    finally:
        bench.close()
        figures["decisions"] = bench.decisions
        figures["runs"] = bench.runs
        figures["simulation_cpu_s"] = bench.cpu

    drift = corner_moves - moves
    variance = float(numpy.sum(moves ** 2))
    covariance = float(numpy.sum(moves * drift))
    drift_variance = float(numpy.sum(drift ** 2))

    leg_scatter, gains = numpy.zeros(BITS), numpy.zeros(len(TRIM_TERMS) * len(trim[1]))
    if reads is not None:
        # The legs' moves are read in the first decision, so each bit's is
        # scaled by that bit's clocked change over its first-decision one.
        for condition, clocked, early in ((reads, offsets, first), (corner_reads, corner_offsets, corner_first)):
            growth = [(clocked[1 << bit] - clocked[0]) / (early[1 << bit] - early[0]) for bit in range(BITS)]
            condition["legs"] = condition["legs"] * numpy.array(growth)[:, None]
        changes = (first[SCALING_CODE] - first[0], corner_first[SCALING_CODE] - corner_first[0])
        leg_scatter, gains = correction_scatter(devices, trim[1], (moves, corner_moves), reads, corner_reads,
                                                changes)
    transfer = Transfer(offsets)
    parameters = Parameters(
        transfer=transfer,
        corner=Transfer(corner_offsets),
        sigma_offset=variance ** 0.5,
        noise=noise,
        shift=corner_offsets[0] - offsets[0],
        drift_gain=covariance / variance,
        drift_scatter=max(drift_variance - covariance ** 2 / variance, 0.0) ** 0.5,
        leg_scatter=leg_scatter,
        gain_scatter=float(numpy.sum(gains ** 2)) ** 0.5,
    )
    terms = {}
    _, residuals, entropies = draw(parameters, terms=terms)
    step = landing_step(parameters)

    figures.update({
        "median_entropy": float(numpy.median(entropies)),
        "mean_entropy": float(numpy.mean(entropies)),
        "residual_sigma_mv": float(numpy.std(residuals)) * 1e3,
        "sigma_offset_mv": parameters.sigma_offset * 1e3,
        "noise_mv": noise * 1e3,
        "kappa": transfer.gain_move(parameters.corner, CODE_MAX),
        "kappa_2": transfer.gain_move(parameters.corner, 2),
        "kappa_8": transfer.gain_move(parameters.corner, 8),
        "kappa_landing": landing_kappa(parameters),
        "shift_mv": parameters.shift * 1e3,
        "drift_gain": parameters.drift_gain,
        "drift_scatter_mv": parameters.drift_scatter * 1e3,
        "drift_sigma_mv": drift_variance ** 0.5 * 1e3,
        "offset_code0_mv": offsets[0] * 1e3,
        "model_step_mv": float(numpy.max(numpy.abs(numpy.diff(transfer.changes())))) * 1e3,
        "devices": len(devices),
        "q_step_mv": step * 1e3,
        "q_over_noise": step / noise,
    })

    figures.update(group_figures(term_groups(devices), moves, corner_moves))
    for name, values in terms.items():
        figures[f"split_{name}_mv"] = float(numpy.std(values)) * 1e3
    for bit in range(BITS):
        figures[f"leg_scatter_{bit}_mv"] = leg_scatter[bit] * 1e3
    if reads is not None:
        figures["read_share"] = reads["share"]
        figures["corner_read_share"] = corner_reads["share"]
    names = [f"{device[0].split('.')[-2]}_{term}" for device in trim[1] for term in TRIM_TERMS]
    for name, gain in zip(names, gains):
        figures[f"gain_{name}"] = gain
    figures["gain_scatter"] = parameters.gain_scatter
    for side, name in ((1, "b"), (-1, "a")):
        for bit in range(BITS):
            figures[f"weight_{name}{bit}_mv"] = transfer.weight(side, bit) * 1e3
            figures[f"corner_weight_{name}{bit}_mv"] = parameters.corner.weight(side, bit) * 1e3
        figures["clocked_fit_error_mv"] = max(fit_error, corner_fit_error) * 1e3
        for code in CLOCKED_CODES:
            figures[f"clocked_ratio_{name}{code}"] = ratios[side * code]
            figures[f"corner_clocked_ratio_{name}{code}"] = corner_ratios[side * code]
        figures[f"middle_{name}_mv"] = (offsets[side * MIDPOINT] - offsets[0]) * 1e3
        figures[f"full_{name}_mv"] = (offsets[side * CODE_MAX] - offsets[0]) * 1e3
        figures[f"corner_middle_{name}_mv"] = (corner_offsets[side * MIDPOINT] - corner_offsets[0]) * 1e3
        figures[f"corner_full_{name}_mv"] = (corner_offsets[side * CODE_MAX] - corner_offsets[0]) * 1e3
        figures[f"compression_{name}"] = transfer.compression(side)
    return figures


def main():
    began = time.process_time()
    corner = (float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"]))
    try:
        figures = measure(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"],
                          os.environ["SIGNOFF_NETLIST"], corner)
    except (SimulationError, MeasurementError, ModelError) as error:
        print(f"entropy bench failed: {error}", file=sys.stderr)
        return 1

    figures["cpu_s"] = time.process_time() - began
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
