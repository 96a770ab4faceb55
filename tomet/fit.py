# ============================================================================
# fit.py    residual against trim correction over the seeds
# ============================================================================

import glob
import os
import re
import sys

import numpy

FIGURES = ("residual_signed_mv", "residual_trim_point_mv", "correction_mv", "drift_mv")
LINE = re.compile(r"^(\w+) = (\S+)$")


def read_figures(path):
    """Figures printed by one offset run, as name to float."""
    figures = {}
    with open(path) as handle:
        for line in handle:
            match = LINE.match(line.strip())
            if match:
                figures[match.group(1)] = float(match.group(2))
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise ValueError(f"{path} has no {', '.join(missing)}")
    return figures


def fit(parts):
    """Slope and scatter of the residual's move against the trim correction.

    The residual at the corner is the trim point's residual, plus the part's
    own drift, less kappa times its correction. The slope of the move against
    the correction is therefore -kappa, and the scatter about the line is
    what no trim frozen at the trim point can follow.
    """
    if len(parts) < 3:
        raise ValueError(f"{len(parts)} parts are too few for a fit")
    correction = numpy.array([part["correction_mv"] for part in parts])
    move = numpy.array([part["residual_signed_mv"] - part["residual_trim_point_mv"]
                        for part in parts])
    residual = numpy.array([part["residual_signed_mv"] for part in parts])
    drift = numpy.array([part["drift_mv"] for part in parts])
    if numpy.ptp(correction) == 0:
        raise ValueError("every part has the same correction, so no slope can be fitted")

    slope, intercept = numpy.polyfit(correction, move, 1)
    scatter = move - (slope * correction + intercept)
    return {
        "parts": len(parts),
        "kappa": -slope,
        "shift_mv": intercept,
        "scatter_rms_mv": float(numpy.sqrt(numpy.mean(scatter ** 2))),
        "residual_rms_mv": float(numpy.sqrt(numpy.mean(residual ** 2))),
        "residual_worst_mv": float(numpy.max(numpy.abs(residual))),
        "move_rms_mv": float(numpy.sqrt(numpy.mean(move ** 2))),
        "drift_sigma_mv": float(numpy.std(drift)),
    }


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else "build/signoff/tomet/spec/offset"
    corners, left_out = {}, []
    for path in sorted(glob.glob(os.path.join(folder, "*_sample_*", "command.log"))):
        run = os.path.basename(os.path.dirname(path))
        try:
            figures = read_figures(path)
        except ValueError:
            left_out.append(run)
            continue
        corners.setdefault(run.rsplit("_sample_", 1)[0], []).append(figures)
    if not corners:
        print(f"no offset runs under {folder}", file=sys.stderr)
        return 1

    print(f"{'corner':10s} {'parts':>5s} {'kappa':>7s} {'shift':>7s} {'scatter':>8s} "
          f"{'rms':>6s} {'worst':>6s} {'drift':>6s} {'d':>6s}")
    for corner, parts in corners.items():
        result = fit(parts)
        print(f"{corner:10s} {result['parts']:5d} {result['kappa']:+7.3f} "
              f"{result['shift_mv']:+7.3f} {result['scatter_rms_mv']:8.3f} "
              f"{result['residual_rms_mv']:6.3f} {result['residual_worst_mv']:6.3f} "
              f"{result['drift_sigma_mv']:6.3f} {result['move_rms_mv']:6.3f}")
    if left_out:
        print(f"left out, no figures printed: {', '.join(left_out)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
