# ============================================================================
# fit.py    residual drift and entropy over the seeds
# ============================================================================

import glob
import os
import re
import sys

import numpy

FIGURES = ("residual_signed_mv", "residual_trim_point_mv", "correction_mv", "corner_correction_mv",
           "untrimmed_trim_point_mv", "drift_mv", "entropy")
LINE = re.compile(r"^(\w+) = (\S+)$")

BOOTSTRAP  = 2000
BAND       = 0.90
SEED       = 20261224


def read_figures(path):
    """Figures printed by one offset run, as name to float."""
    figures = {}
    with open(path) as handle:
        for line in handle:
            match = LINE.match(line.strip())
            if match:
                try:
                    figures[match.group(1)] = float(match.group(2))
                except ValueError:
                    raise ValueError(f"{path}: {match.group(1)} = {match.group(2)!r} is not a number") from None
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise ValueError(f"{path} has no {', '.join(missing)}")
    garbled = [name for name in FIGURES if not numpy.isfinite(figures[name])]
    if garbled:
        raise ValueError(f"{path}: {', '.join(garbled)} not finite")
    return figures


def line_fit(x, y, what):
    """Slope of y on x, and the rms of y about the line."""
    if numpy.ptp(x) == 0:
        raise ValueError(f"every part has the same {what}, so no slope can be fitted")
    slope, intercept = numpy.polyfit(x, y, 1)
    scatter = y - (slope * x + intercept)
    return float(slope), float(intercept), float(numpy.sqrt(numpy.mean(scatter ** 2)))


def median_band(values, band=BAND, draws=BOOTSTRAP, seed=SEED):
    """Median and its bootstrap band over the parts."""
    values = numpy.asarray(values, dtype=float)
    generator = numpy.random.default_rng(seed)
    medians = numpy.median(generator.choice(values, (draws, len(values))), axis=1)
    tail = 50 * (1 - band)
    return float(numpy.median(values)), float(numpy.percentile(medians, tail)), \
        float(numpy.percentile(medians, 100 - tail))


def fit(parts):
    """Drift of the frozen trim's residual over the parts of one corner.

    The residual at the corner is the trim point's residual plus the move
    of the untrimmed offset less the move of the correction. Each move is
    fitted on its own quantity at the trim point: the slope on the untrimmed
    offset is the part's own offset drift per unit of offset, and the slope
    on the correction is the trim gain's move, kappa. The slope of the
    residual's move on the correction is -kappa plus what the offset's own
    drift carries along, and the scatter about it is what no frozen trim
    can follow.
    """
    if len(parts) < 3:
        raise ValueError(f"{len(parts)} parts are too few for a fit")

    def column(name):
        return numpy.array([part[name] for part in parts])

    correction = column("correction_mv")
    untrimmed = column("untrimmed_trim_point_mv")
    residual = column("residual_signed_mv")
    move = residual - column("residual_trim_point_mv")
    drift = column("drift_mv")
    correction_move = column("corner_correction_mv") - correction

    slope, intercept, scatter = line_fit(correction, move, "correction")
    drift_slope, drift_intercept, drift_scatter = line_fit(untrimmed, drift, "untrimmed offset")
    kappa, kappa_intercept, kappa_scatter = line_fit(correction, correction_move, "correction")
    entropy, entropy_low, entropy_high = median_band(column("entropy"))

    # ---- residual split ----
    # Each term is centred, so the terms add up to the residual less its mean.
    start = column("residual_trim_point_mv")
    following = drift_slope * untrimmed
    gain = kappa * correction
    terms = {
        "trim_point": start,
        "offset_drift": following,
        "drift_scatter": drift - following - drift_intercept,
        "gain_move": -gain,
        "correction_scatter": gain + kappa_intercept - correction_move,
    }
    centred = residual - residual.mean()
    split = {}
    for name, values in terms.items():
        values = values - values.mean()
        split[f"split_{name}_mv"] = float(numpy.std(values))
        split[f"share_{name}"] = float(numpy.mean(values * centred) / numpy.mean(centred ** 2))
    return split | {
        "parts": len(parts),
        "kappa": -slope,
        "shift_mv": intercept,
        "scatter_rms_mv": scatter,
        "residual_rms_mv": float(numpy.sqrt(numpy.mean(residual ** 2))),
        "residual_sigma_mv": float(numpy.std(residual)),
        "residual_worst_mv": float(numpy.max(numpy.abs(residual))),
        "move_rms_mv": float(numpy.sqrt(numpy.mean(move ** 2))),
        "drift_sigma_mv": float(numpy.std(drift)),
        "drift_rms_mv": float(numpy.sqrt(numpy.mean(drift ** 2))),
        "drift_slope": drift_slope,
        "drift_scatter_mv": drift_scatter,
        "correction_move_rms_mv": float(numpy.sqrt(numpy.mean(correction_move ** 2))),
        "correction_slope": kappa,
        "correction_scatter_mv": kappa_scatter,
        "entropy_mean": float(numpy.mean(column("entropy"))),
        "entropy_median": entropy,
        "entropy_low": entropy_low,
        "entropy_high": entropy_high,
    }


# ============================================================================
# Report
# ============================================================================

COLUMNS = [
    ("parts",                  "parts",                  "5d"),
    ("d",                      "move_rms_mv",            "6.3f"),
    ("kappa",                  "kappa",                  "+7.3f"),
    ("shift",                  "shift_mv",               "+7.3f"),
    ("scatter",                "scatter_rms_mv",         "8.3f"),
    ("offset drift",           "drift_rms_mv",           "12.3f"),
    ("slope",                  "drift_slope",            "+7.3f"),
    ("scatter",                "drift_scatter_mv",       "8.3f"),
    ("correction move",        "correction_move_rms_mv", "15.3f"),
    ("slope",                  "correction_slope",       "+7.3f"),
    ("scatter",                "correction_scatter_mv",  "8.3f"),
    ("worst",                  "residual_worst_mv",      "6.3f"),
    ("H mean",                 "entropy_mean",           "6.3f"),
    ("H median",               "entropy_median",         "8.3f"),
    ("band",                   None,                     "11s"),
]


SPLIT_TERMS = [
    ("trim point",         "trim_point"),
    ("offset drift",       "offset_drift"),
    ("drift scatter",      "drift_scatter"),
    ("gain move",          "gain_move"),
    ("correction scatter", "correction_scatter"),
]


def split_report(corners):
    """Sigma of each term of the residual and its share of the variance, a row a corner."""
    width = max(len(title) for title, _ in SPLIT_TERMS)
    lines = [f"{'corner':10s} {'sigma':>6s} " + " ".join(f"{title:>{width}s}" for title, _ in SPLIT_TERMS)]
    for corner, result in corners.items():
        cells = [f"{result[f'split_{key}_mv']:.3f} ({result[f'share_{key}']:+.2f})" for _, key in SPLIT_TERMS]
        lines.append(f"{corner:10s} {result['residual_sigma_mv']:6.3f} "
                     + " ".join(f"{cell:>{width}s}" for cell in cells))
    return "\n".join(lines)


def report(corners):
    widths = [max(len(title), int(re.match(r"[+]?(\d+)", form).group(1))) for title, _, form in COLUMNS]
    lines = [f"{'corner':10s} " + " ".join(f"{title:>{width}s}" for (title, _, _), width in zip(COLUMNS, widths))]
    for corner, result in corners.items():
        cells = []
        for (title, key, form), width in zip(COLUMNS, widths):
            text = (f"{result['entropy_low']:.3f}-{result['entropy_high']:.3f}" if key is None
                    else format(result[key], form).strip())
            cells.append(f"{text:>{width}s}")
        lines.append(f"{corner:10s} " + " ".join(cells))
    return "\n".join(lines)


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

    results = {}
    for corner, parts in corners.items():
        try:
            results[corner] = fit(parts)
        except ValueError as error:
            print(f"{corner}: {error}", file=sys.stderr)
    if not results:
        return 1
    print(report(results))
    print(f"d: rms of the residual's move; slopes per unit of the untrimmed offset and of the "
          f"correction; band: {BAND:.0%} bootstrap of the median entropy")
    print()
    print(split_report(results))
    print("residual split: sigma of each term in mV, with its share of the residual's variance")
    if left_out:
        print(f"left out, no figures printed: {', '.join(left_out)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
