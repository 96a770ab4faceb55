# ============================================================================
# test_fit.py    residual fit on known parts
# ============================================================================

import pytest

from tomet.fit import fit, read_figures

CORRECTIONS = [-9.0, -4.5, -1.0, 0.5, 3.0, 6.5, 11.0]
WIGGLE      = [0.2, -0.1, -0.2, 0.1, 0.0, -0.2, 0.2]


def parts(kappa, shift=0.0, wiggle=None):
    wiggle = wiggle or [0.0] * len(CORRECTIONS)
    result = []
    for index, correction in enumerate(CORRECTIONS):
        start = 0.1 * (-1) ** index
        move = shift - kappa * correction + wiggle[index]
        result.append({"residual_trim_point_mv": start, "residual_signed_mv": start + move,
                       "correction_mv": correction, "drift_mv": shift + wiggle[index]})
    return result


def test_known_kappa_and_shift():
    result = fit(parts(0.2, shift=-1.5))
    assert result["kappa"] == pytest.approx(0.2)
    assert result["shift_mv"] == pytest.approx(-1.5)
    assert result["scatter_rms_mv"] == pytest.approx(0.0, abs=1e-9)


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


def test_too_few_parts_fail():
    with pytest.raises(ValueError, match="too few"):
        fit(parts(0.1)[:2])


def test_equal_corrections_fail():
    same = [dict(part, correction_mv=1.0) for part in parts(0.1)]
    with pytest.raises(ValueError, match="same correction"):
        fit(same)


def test_log_without_a_figure_fails(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("residual_signed_mv = 0.3\ncorrection_mv = 2\ndrift_mv = 0.1\n")
    with pytest.raises(ValueError, match="residual_trim_point_mv"):
        read_figures(str(log))


def test_log_is_read(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("note: code 3\nresidual_signed_mv = -0.3\nresidual_trim_point_mv = 0.1\n"
                   "correction_mv = 2.5\ndrift_mv = 0.4\n")
    assert read_figures(str(log))["residual_signed_mv"] == -0.3


def test_move_rms_is_the_residual_change():
    result = fit(parts(0.0, shift=0.3, wiggle=WIGGLE))
    moves = [0.3 + w for w in WIGGLE]
    assert result["move_rms_mv"] == pytest.approx(
        (sum(m * m for m in moves) / len(moves)) ** 0.5)
    assert fit(parts(0.0, shift=-0.5))["move_rms_mv"] == pytest.approx(0.5)
