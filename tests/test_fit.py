# ============================================================================
# test_fit.py    residual drift and entropy fit on known parts
# ============================================================================

import numpy
import pytest

from tomet.fit import fit, median_band, read_figures, report

CORRECTIONS = [-9.0, -4.5, -1.0, 0.5, 3.0, 6.5, 11.0]
WIGGLE      = [0.2, -0.1, -0.2, 0.1, 0.0, -0.2, 0.2]
ENTROPIES   = [0.99, 0.95, 0.90, 0.80, 0.70, 0.40, 0.10]


def parts(kappa, shift=0.0, wiggle=None, offset_gain=0.0):
    """Parts whose offset drifts by offset_gain times itself plus shift and wiggle,
    and whose correction moves by kappa times itself."""
    wiggle = wiggle or [0.0] * len(CORRECTIONS)
    result = []
    for index, correction in enumerate(CORRECTIONS):
        start = 0.1 * (-1) ** index
        untrimmed = correction + start
        drift = offset_gain * untrimmed + shift + wiggle[index]
        correction_move = kappa * correction
        result.append({"residual_trim_point_mv": start,
                       "residual_signed_mv": start + drift - correction_move,
                       "correction_mv": correction, "corner_correction_mv": correction + correction_move,
                       "untrimmed_trim_point_mv": untrimmed, "drift_mv": drift,
                       "entropy": ENTROPIES[index]})
    return result


LOG = ("note: code 3\nresidual_signed_mv = -0.3\nresidual_trim_point_mv = 0.1\ncorrection_mv = 2.5\n"
       "corner_correction_mv = 2.6\nuntrimmed_trim_point_mv = 2.6\ndrift_mv = 0.4\nentropy = 0.93\n")


def test_known_kappa_and_shift():
    result = fit(parts(0.2, shift=-1.5))
    assert result["kappa"] == pytest.approx(0.2)
    assert result["shift_mv"] == pytest.approx(-1.5)
    assert result["scatter_rms_mv"] == pytest.approx(0.0, abs=1e-9)
    assert result["correction_slope"] == pytest.approx(0.2)
    assert result["correction_scatter_mv"] == pytest.approx(0.0, abs=1e-9)


def test_sign_of_kappa():
    assert fit(parts(-0.27))["kappa"] == pytest.approx(-0.27)
    assert fit(parts(0.27))["kappa"] == pytest.approx(0.27)


def test_scatter_is_the_wiggle():
    result = fit(parts(0.1, wiggle=WIGGLE))
    mean = sum(WIGGLE) / len(WIGGLE)
    assert result["scatter_rms_mv"] == pytest.approx(
        (sum((w - mean) ** 2 for w in WIGGLE) / len(WIGGLE)) ** 0.5, rel=0.15)
    assert fit(parts(0.1, wiggle=[2 * w for w in WIGGLE]))["scatter_rms_mv"] == pytest.approx(
        2 * result["scatter_rms_mv"])


def test_offset_drift_splits_into_slope_and_scatter():
    result = fit(parts(0.0, shift=0.1, offset_gain=-0.044))
    assert result["drift_slope"] == pytest.approx(-0.044)
    assert result["drift_scatter_mv"] == pytest.approx(0.0, abs=1e-9)
    wiggled = fit(parts(-0.013, offset_gain=-0.044, wiggle=WIGGLE))
    assert wiggled["drift_slope"] == pytest.approx(-0.044, abs=0.01)
    assert wiggled["drift_scatter_mv"] == pytest.approx(result["drift_scatter_mv"] + 0.13, abs=0.04)
    assert wiggled["correction_slope"] == pytest.approx(-0.013)


def test_offset_drift_and_kappa_that_match_leave_no_move():
    # A trim gain that follows the part's own offset leaves the residual still.
    result = fit(parts(-0.05, offset_gain=-0.05))
    assert result["move_rms_mv"] == pytest.approx(0.05 * 0.1, rel=1e-6)


def test_move_rms_is_the_residual_change():
    result = fit(parts(0.0, shift=0.3, wiggle=WIGGLE))
    moves = [0.3 + w for w in WIGGLE]
    assert result["move_rms_mv"] == pytest.approx(
        (sum(m * m for m in moves) / len(moves)) ** 0.5)
    assert fit(parts(0.0, shift=-0.5))["move_rms_mv"] == pytest.approx(0.5)


def test_median_entropy_and_its_band():
    result = fit(parts(0.1))
    assert result["entropy_median"] == pytest.approx(0.80)
    assert result["entropy_mean"] == pytest.approx(numpy.mean(ENTROPIES))
    assert result["entropy_low"] <= 0.80 <= result["entropy_high"]
    assert 0.40 <= result["entropy_low"] < result["entropy_high"] <= 0.95


def test_a_bootstrap_band_matches_the_median_standard_error():
    # The median of n draws of a density f has a standard error of
    # 1 / (2 f sqrt(n)), here 1 / (4 sqrt(n)) for a uniform density of 2.
    values = numpy.random.default_rng(1).uniform(0.5, 1.0, 400)
    median, low, high = median_band(values)
    assert median == pytest.approx(numpy.median(values))
    assert high - low == pytest.approx(2 * 1.645 / (4 * 20), rel=0.2)
    _, few_low, few_high = median_band(values[:40])
    assert few_high - few_low > 1.4 * (high - low)


def test_report_has_a_row_a_corner():
    text = report({"ss_cold": fit(parts(0.1)), "ff_hot": fit(parts(-0.1))})
    assert len(text.splitlines()) == 3
    assert text.splitlines()[1].startswith("ss_cold")


def test_too_few_parts_fail():
    with pytest.raises(ValueError, match="too few"):
        fit(parts(0.1)[:2])


def test_equal_corrections_fail():
    same = [dict(part, correction_mv=1.0) for part in parts(0.1)]
    with pytest.raises(ValueError, match="same correction"):
        fit(same)


def test_log_is_read(tmp_path):
    log = tmp_path / "command.log"
    log.write_text(LOG)
    figures = read_figures(str(log))
    assert figures["residual_signed_mv"] == -0.3
    assert figures["entropy"] == 0.93


@pytest.mark.parametrize("name", ["residual_trim_point_mv", "entropy", "untrimmed_trim_point_mv"])
def test_log_without_a_figure_fails(tmp_path, name):
    log = tmp_path / "command.log"
    log.write_text("".join(line + "\n" for line in LOG.splitlines() if not line.startswith(name + " ")))
    with pytest.raises(ValueError, match=name):
        read_figures(str(log))


@pytest.mark.parametrize("value", ["nan", "inf", "0.9x"])
def test_log_with_a_garbled_figure_fails(tmp_path, value):
    log = tmp_path / "command.log"
    log.write_text(LOG.replace("entropy = 0.93", f"entropy = {value}"))
    with pytest.raises(ValueError, match="entropy"):
        read_figures(str(log))


def test_the_split_shares_add_up_and_name_the_wiggle():
    result = fit(parts(0.1, wiggle=WIGGLE, offset_gain=-0.05))
    shares = [result[f"share_{name}"] for name in
              ("trim_point", "offset_drift", "drift_scatter", "gain_move", "correction_scatter")]
    assert sum(shares) == pytest.approx(1.0, abs=1e-9)
    assert result["split_correction_scatter_mv"] == pytest.approx(0.0, abs=1e-9)
    assert result["split_offset_drift_mv"] == pytest.approx(-result["drift_slope"] * numpy.std(
        [part["untrimmed_trim_point_mv"] for part in parts(0.0)]), rel=1e-6)
    assert result["split_drift_scatter_mv"] == pytest.approx(result["drift_scatter_mv"], rel=1e-9)
