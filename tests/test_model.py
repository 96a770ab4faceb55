# ============================================================================
# test_model.py    entropy model on known answers
# ============================================================================

import math

import numpy
import pytest

from tomet.model import (CODE_MAX, TRANSFER_CODES, ModelError, Parameters, Transfer, change_between,
                         landing_step,
                         bit_probability, choose_code, draw, median_entropy,
                         residual_at_corner, shannon_entropy)

STEP = 0.6e-3


def linear_offsets(step=STEP, nominal=0.0):
    codes = (0,) + TRANSFER_CODES + tuple(-code for code in TRANSFER_CODES)
    return {code: nominal - step * code for code in codes}


def parameters(**changes):
    values = dict(transfer=Transfer(linear_offsets()), sigma_offset=3e-3, noise=0.3e-3)
    values.update(changes)
    return Parameters(**values)


# ---- bit probability and entropy ----

def test_entropy_of_a_fair_bit_is_one():
    assert shannon_entropy(0.5) == pytest.approx(1.0, abs=1e-15)


def test_entropy_at_p_0_11_is_one_half():
    assert shannon_entropy(0.11) == pytest.approx(0.4999, abs=1e-3)


def test_entropy_is_symmetric_and_zero_at_the_rails():
    assert shannon_entropy(0.2) == pytest.approx(shannon_entropy(0.8), abs=1e-15)
    assert shannon_entropy(0.0) == 0.0
    assert shannon_entropy(1.0) == 0.0


def test_one_sigma_residual_gives_p_0_841():
    assert bit_probability(0.3e-3, 0.3e-3) == pytest.approx(0.8413, abs=1e-4)


def test_a_factor_of_two_in_noise_is_caught():
    right = bit_probability(0.3e-3, 0.3e-3)
    assert bit_probability(0.3e-3, 0.6e-3) == pytest.approx(0.6915, abs=1e-4)
    assert abs(bit_probability(0.3e-3, 0.6e-3) - right) > 0.1
    assert abs(bit_probability(0.3e-3, 0.15e-3) - right) > 0.1


def test_a_swapped_sign_is_caught():
    assert bit_probability(-0.3e-3, 0.3e-3) == pytest.approx(1 - 0.8413, abs=1e-4)
    assert abs(bit_probability(-0.3e-3, 0.3e-3) - bit_probability(0.3e-3, 0.3e-3)) > 0.6


@pytest.mark.parametrize("value", [-0.1, 1.1, float("nan")])
def test_a_probability_outside_0_to_1_raises(value):
    with pytest.raises(ModelError):
        shannon_entropy(value)


@pytest.mark.parametrize("sigma", [0.0, -1e-3, float("nan")])
def test_a_noise_that_is_not_positive_raises(sigma):
    with pytest.raises(ModelError):
        bit_probability(1e-3, sigma)


# ---- transfer and trim choice ----

def test_linear_transfer_is_exact_between_its_codes():
    transfer = Transfer(linear_offsets())
    for code in (3, 5, 12, 31, 48, -7, -40):
        assert transfer.change(code) == pytest.approx(-STEP * code, rel=1e-12)
    assert transfer.compression(1) == pytest.approx(0.0, abs=1e-12)


def test_transfer_holds_its_measured_codes_and_interpolates_per_unit():
    offsets = linear_offsets()
    offsets[32] = -32 * 0.7e-3
    transfer = Transfer(offsets)
    assert transfer.change(32) == pytest.approx(-32 * 0.7e-3, rel=1e-12)
    assert transfer.change(16) == pytest.approx(-16 * STEP, rel=1e-12)
    share = math.log2(24) - 4
    assert transfer.change(24) == pytest.approx(-24 * (STEP + share * 0.1e-3), rel=1e-12)


def test_code_is_chosen_on_the_transfer_in_both_directions():
    changes = Transfer(linear_offsets()).changes()
    assert choose_code(10 * STEP + 0.2e-3, changes) == 10
    assert choose_code(10 * STEP + 0.4e-3, changes) == 11
    assert choose_code(-10 * STEP - 0.2e-3, changes) == -10
    assert choose_code(-10 * STEP - 0.4e-3, changes) == -11
    assert choose_code(0.1e-3, changes) == 0


def test_code_saturates_at_the_end_of_the_range():
    changes = Transfer(linear_offsets()).changes()
    assert choose_code(80 * STEP, changes) == CODE_MAX
    assert choose_code(-80 * STEP, changes) == -CODE_MAX


def test_code_follows_an_uneven_transfer():
    offsets = linear_offsets()
    offsets[8] = -8 * 0.5e-3
    offsets[16] = -16 * 0.5e-3
    transfer = Transfer(offsets)
    # 5 mV needs code 10 at 0.5 mV a unit, not the 8 of a 0.6 mV unit
    assert choose_code(5.0e-3, transfer.changes()) == 10


def test_residual_at_the_corner_scales_the_frozen_correction():
    frozen = parameters(kappa=0.1, shift=0.2e-3)
    code = choose_code(3e-3, frozen.transfer.changes())
    assert code == 5
    assert residual_at_corner(3e-3, code, frozen) == pytest.approx(
        3e-3 + 0.2e-3 - 1.1 * 5 * STEP, rel=1e-12)
    assert residual_at_corner(3e-3, code, frozen, drift=0.5e-3) == pytest.approx(
        3e-3 + 0.7e-3 - 1.1 * 5 * STEP, rel=1e-12)


@pytest.mark.parametrize("code", [0, 1, -1, 32, -32, 63, -63])
def test_a_missing_code_raises(code):
    offsets = linear_offsets()
    del offsets[code]
    with pytest.raises(ModelError):
        Transfer(offsets)


def test_a_garbled_or_rising_transfer_raises():
    offsets = linear_offsets()
    offsets[4] = "0.1"
    with pytest.raises(ModelError):
        Transfer(offsets)
    with pytest.raises(ModelError):
        Transfer(linear_offsets(step=-STEP))


# ---- parameters and draws ----

@pytest.mark.parametrize("name, value", [
    ("sigma_offset", 0.0), ("noise", -1e-3), ("noise", float("nan")),
    ("kappa", "0.1"), ("kappa", 1.5), ("drift_scatter", -1e-4), ("shift", None),
])
def test_a_garbled_parameter_raises(name, value):
    with pytest.raises(ModelError):
        parameters(**{name: value})


def test_a_missing_parameter_raises():
    with pytest.raises(TypeError):
        Parameters(transfer=Transfer(linear_offsets()), sigma_offset=3e-3)
    with pytest.raises(ModelError):
        Parameters(transfer=None, sigma_offset=3e-3, noise=0.3e-3)


def test_uniform_residuals_over_one_step_give_the_known_median():
    # With residuals spread evenly over a step q, half of the parts lie within
    # q/4 of the flip point, so the median entropy is H(Phi(q / 4 sigma_n)).
    noise = STEP / 1.9
    entropy, spread = median_entropy(parameters(noise=noise))
    expected = shannon_entropy(bit_probability(STEP / 4, noise))
    assert expected == pytest.approx(0.90, abs=0.01)
    assert entropy == pytest.approx(expected, abs=0.02)
    assert spread == pytest.approx(STEP / math.sqrt(12), rel=0.1)


def test_drift_and_kappa_widen_the_residual():
    base = draw(parameters())[0].std()
    assert draw(parameters(drift_scatter=1e-3))[0].std() == pytest.approx(
        math.hypot(base, 1e-3), rel=0.1)
    assert draw(parameters(kappa=0.1))[0].std() == pytest.approx(
        math.hypot(base, 0.1 * 3e-3), rel=0.15)


def test_draws_repeat_with_the_seed():
    first = draw(parameters(drift_scatter=1e-3))[0]
    second = draw(parameters(drift_scatter=1e-3))[0]
    assert numpy.array_equal(first, second)


def test_a_part_bracket_gives_the_whole_transfer_change():
    offsets = linear_offsets()
    offsets[16] = -16 * 0.7e-3
    transfer = Transfer(offsets)
    for code in (1, 5, 16, 24, 40, 63, -3, -31):
        bracket = Transfer.bracket(code)
        known = {known: offsets[known] - offsets[0] for known in bracket}
        assert change_between(code, known) == pytest.approx(transfer.change(code), rel=1e-12)
    assert Transfer.bracket(24) == (16, 32)
    assert Transfer.bracket(-40) == (-32, -63)
    assert Transfer.bracket(8) == (8,)
    with pytest.raises(ModelError):
        change_between(24, {16: -1e-2})


def test_code_zero_changes_nothing():
    assert Transfer.bracket(0) == ()
    assert change_between(0, {}) == 0.0


# ---- step where parts land ----

def test_a_linear_transfer_lands_every_part_on_its_own_step():
    assert landing_step(parameters()) == pytest.approx(STEP, rel=1e-9)


def test_the_landing_step_follows_the_codes_that_parts_choose():
    # Doubling the units of the first step on side B widens only the codes
    # from +1 to +3, and only parts with a negative offset land there.
    offsets = linear_offsets()
    offsets[1] = -2 * STEP
    offsets[2] = -2 * 2 * STEP
    wide = landing_step(parameters(transfer=Transfer(offsets), sigma_offset=0.5e-3))
    assert STEP * 1.1 < wide < STEP * 2.0
    assert landing_step(parameters(transfer=Transfer(linear_offsets(step=2 * STEP)))) == pytest.approx(
        2 * STEP, rel=1e-9)


def test_the_landing_step_ignores_codes_that_no_part_reaches():
    offsets = linear_offsets()
    offsets[63] = -63 * 2 * STEP
    offsets[-63] = 63 * 2 * STEP
    assert landing_step(parameters(transfer=Transfer(offsets), sigma_offset=1e-3)) == pytest.approx(
        STEP, rel=1e-9)
