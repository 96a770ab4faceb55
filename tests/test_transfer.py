# ============================================================================
# test_transfer.py    trim transfer figures on known transfers
# ============================================================================

import math

import pytest

from tomet.transfer import CODES, trim_figures

Q0 = 0.8e-3
U = 0.01


def logarithmic(code, scale=1.0, offset=0.0):
    sign = 1 if code >= 0 else -1
    return offset - sign * scale * Q0 * math.log(1 + abs(code) * U) / U


def transfer(**law):
    return {code: logarithmic(code, **law) for code in CODES}


def test_known_logarithmic_transfer():
    offsets = transfer(offset=1e-3)
    figures = trim_figures(offsets, offsets)
    full = Q0 * math.log(1 + 63 * U) / U * 1e3
    assert figures["range_up_mv"] == pytest.approx(full, rel=1e-9)
    assert figures["range_down_mv"] == pytest.approx(full, rel=1e-9)
    assert figures["step_mv"] == pytest.approx(Q0 * math.log(1 + U) / U * 1e3, rel=1e-9)
    assert figures["kappa"] == pytest.approx(0.0, abs=1e-12)
    assert figures["offset_code0_mv"] == pytest.approx(1.0)
    assert figures["code0_shift_mv"] == pytest.approx(0.0, abs=1e-12)


def test_kappa_follows_the_trim_gain():
    reference = transfer()
    hot = transfer(scale=1.3)
    assert trim_figures(hot, reference)["kappa"] == pytest.approx(0.3, rel=1e-9)
    assert trim_figures(reference, hot)["kappa"] == pytest.approx(1 / 1.3 - 1, rel=1e-9)


@pytest.mark.parametrize("pair, size", [((15, 16), 2.1e-3), ((-16, -15), 1.7e-3)])
def test_largest_step_is_the_worst_of_unequal_steps(pair, size):
    offsets = transfer()
    low, high = pair
    shift = size - (offsets[low] - offsets[high])
    # move every code beyond the pair, so that only this step grows
    for code in CODES:
        if low >= 0 and code >= high:
            offsets[code] -= shift
        if low < 0 and code <= low:
            offsets[code] += shift
    figures = trim_figures(offsets, offsets)
    assert figures["step_mv"] == pytest.approx(size * 1e3, rel=1e-9)


def test_both_sides_large_steps_in_either_order():
    for first, second in ((2.0e-3, 1.5e-3), (1.5e-3, 2.0e-3)):
        offsets = transfer()
        offsets[1] = offsets[0] - first
        offsets[-1] = offsets[0] + second
        assert trim_figures(offsets, offsets)["step_mv"] == pytest.approx(2.0, rel=1e-9)


def test_a_rising_pair_is_its_own_least_step():
    offsets = transfer()
    offsets[8] = offsets[7] + 0.2e-3
    figures = trim_figures(offsets, offsets)
    assert figures["least_step_mv"] < 0
    assert figures["step_mv"] >= 0.2


def test_missing_code_fails():
    offsets = transfer()
    del offsets[31]
    with pytest.raises(KeyError):
        trim_figures(offsets, transfer())


def test_reference_that_does_not_span_fails():
    flat = {code: 0.0 for code in CODES}
    with pytest.raises(ValueError):
        trim_figures(transfer(), flat)


def test_code0_shift_is_the_corner_less_the_trim_point():
    reference = transfer(offset=0.2e-3)
    corner = transfer(offset=-0.4e-3)
    assert trim_figures(corner, reference)["code0_shift_mv"] == pytest.approx(-0.6, rel=1e-9)
    assert trim_figures(reference, corner)["code0_shift_mv"] == pytest.approx(0.6, rel=1e-9)


def test_code0_shift_ignores_the_gain():
    reference = transfer(offset=0.1e-3)
    corner = transfer(scale=2.0, offset=0.1e-3)
    figures = trim_figures(corner, reference)
    assert figures["code0_shift_mv"] == pytest.approx(0.0, abs=1e-12)
    assert figures["kappa"] == pytest.approx(1.0, rel=1e-9)


def test_reference_without_code0_fails():
    reference = transfer()
    del reference[0]
    with pytest.raises(KeyError):
        trim_figures(transfer(), reference)
