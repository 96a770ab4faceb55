# ============================================================================
# test_model.py    entropy model on known answers
# ============================================================================

import math

import numpy
import pytest

from tomet.model import (BITS, CODE_MAX, MIDPOINT, SPLIT, TRANSFER_CODES, ModelError, Parameters,
                         SideTransfer, Transfer, bit_probability, choose_code, correction_move, draw,
                         expansion,
                         landing_kappa, landing_step, median_entropy, residual_at_corner,
                         shannon_entropy)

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

def expanded_offsets(shape, step=STEP, short=None):
    """Offsets of equal units whose share grows as E(n), optionally with one bit short.

    short is (side, bit, fraction): that bit's weight is scaled by fraction.
    """
    offsets = {0: 0.0}
    for side in (1, -1):
        weights = [step * (1 << bit) * expansion(shape, 1 << bit) for bit in range(6)]
        if short and short[0] == side:
            weights[short[1]] *= short[2]
        for magnitude in range(1, CODE_MAX + 1):
            bits = [bit for bit in range(6) if magnitude >> bit & 1]
            total = sum(weights[bit] / expansion(shape, 1 << bit) for bit in bits)
            offsets[side * magnitude] = -side * expansion(shape, magnitude) * total
    return offsets


def transfer_steps(transfer):
    return numpy.diff(transfer.changes())


def test_linear_transfer_is_exact_at_every_code():
    transfer = Transfer(linear_offsets())
    for code in (3, 5, 12, 31, 48, -7, -40):
        assert transfer.change(code) == pytest.approx(-STEP * code, rel=1e-12)
    assert transfer.compression(1) == pytest.approx(0.0, abs=1e-12)
    assert transfer.sides[1].shape == pytest.approx((0.0, 0.0), abs=1e-12)


def test_single_bits_midpoint_and_full_scale_are_exact():
    offsets = linear_offsets()
    offsets[8] = -8 * 0.55e-3
    offsets[-CODE_MAX] = CODE_MAX * 0.65e-3
    transfer = Transfer(offsets)
    for code in TRANSFER_CODES + tuple(-code for code in TRANSFER_CODES):
        assert transfer.change(code) == pytest.approx(offsets[code], rel=1e-12)


@pytest.mark.parametrize("shape", [(0.125, 0.03), (0.3, -0.1), (-0.05, 0.08)])
def test_a_known_smooth_expansion_is_recovered(shape):
    offsets = expanded_offsets(shape)
    transfer = Transfer(offsets)
    for side in (1, -1):
        assert transfer.sides[side].shape == pytest.approx(shape, abs=1e-9)
    for code in range(-CODE_MAX, CODE_MAX + 1):
        assert transfer.change(code) == pytest.approx(offsets[code], abs=1e-12)


def test_a_healthy_transfer_keeps_its_even_steps():
    # Full scale 11 % over the bit sum, as the trim at tt. The steps of
    # equal units grow smoothly with the units on, the 31 to 32 carry
    # included, where one expansion of the plain bit sum would jump.
    shape = (0.125, 0.03)
    transfer = Transfer(expanded_offsets(shape))
    steps = -transfer_steps(transfer)
    assert transfer.compression(1) == pytest.approx(0.11, abs=0.01)
    assert numpy.all(steps > 0.99 * STEP)
    assert numpy.max(steps) < 1.4 * STEP
    assert numpy.max(numpy.abs(numpy.diff(steps[CODE_MAX:]))) < 0.01 * STEP
    assert steps[CODE_MAX + 31] == pytest.approx(
        32 * STEP * expansion(shape, 32) - 31 * STEP * expansion(shape, 31), rel=1e-9)


@pytest.mark.parametrize("side", [1, -1])
def test_a_bit_at_half_weight_steps_by_the_missing_half_at_its_carry(side):
    shape = (0.125, 0.03)
    healthy = Transfer(expanded_offsets(shape))
    short = Transfer(expanded_offsets(shape, short=(side, 3, 0.5)))
    carry = CODE_MAX + (7 if side > 0 else -8)
    missing = 0.5 * healthy.weight(side, 3)
    assert transfer_steps(short)[carry] == pytest.approx(
        transfer_steps(healthy)[carry] - side * missing, rel=1e-9)
    assert short.weight(side, 3) == pytest.approx(missing, rel=1e-12)
    assert numpy.max(numpy.abs(transfer_steps(short))) > 3 * STEP
    assert numpy.max(numpy.abs(transfer_steps(healthy))) < 1.4 * STEP


def test_a_side_transfer_needs_only_its_own_codes():
    offsets = expanded_offsets((0.125, 0.03))
    changes = {magnitude: offsets[-magnitude] for magnitude in TRANSFER_CODES}
    side = SideTransfer(-1, changes)
    for code in (3, 13, 27, 40):
        assert side.change(code) == pytest.approx(offsets[-code], abs=1e-12)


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
    offsets.update({code: -0.5e-3 * code for code in TRANSFER_CODES})
    transfer = Transfer(offsets)
    # 5 mV needs code 10 at 0.5 mV a unit, not the 8 of a 0.6 mV unit
    assert choose_code(5.0e-3, transfer.changes()) == 10


def test_residual_at_the_corner_takes_the_corner_transfer():
    frozen = parameters(corner=Transfer(linear_offsets(step=1.1 * STEP)), shift=0.2e-3)
    code = choose_code(3e-3, frozen.transfer.changes())
    assert code == 5
    assert residual_at_corner(3e-3, code, frozen) == pytest.approx(
        3e-3 + 0.2e-3 - 1.1 * 5 * STEP, rel=1e-12)
    assert residual_at_corner(3e-3, code, frozen, drift=0.5e-3) == pytest.approx(
        3e-3 + 0.7e-3 - 1.1 * 5 * STEP, rel=1e-12)


@pytest.mark.parametrize("code", [0, 1, -1, 32, -32, MIDPOINT, -MIDPOINT, 63, -63])
def test_a_missing_code_raises(code):
    offsets = linear_offsets()
    del offsets[code]
    with pytest.raises(ModelError):
        Transfer(offsets)


@pytest.mark.parametrize("code, value", [
    (4, "0.1"), (4, None), (8, float("nan")), (-16, float("inf")), (2, True),
    (8, 8 * STEP), (-1, -STEP), (MIDPOINT, 0.0),
])
def test_a_garbled_or_rising_weight_raises(code, value):
    offsets = linear_offsets()
    offsets[code] = value
    with pytest.raises(ModelError):
        Transfer(offsets)


def test_a_rising_transfer_raises():
    with pytest.raises(ModelError):
        Transfer(linear_offsets(step=-STEP))


# ---- parameters and draws ----

@pytest.mark.parametrize("name, value", [
    ("sigma_offset", 0.0), ("noise", -1e-3), ("noise", float("nan")),
    ("drift_scatter", -1e-4), ("shift", None), ("corner", linear_offsets()),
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


def test_drift_and_the_corner_gain_widen_the_residual():
    base = draw(parameters())[1].std()
    assert draw(parameters(drift_scatter=1e-3))[1].std() == pytest.approx(
        math.hypot(base, 1e-3), rel=0.1)
    corner = Transfer(linear_offsets(step=1.1 * STEP))
    assert draw(parameters(corner=corner))[1].std() == pytest.approx(
        math.hypot(base, 0.1 * 3e-3), rel=0.15)


def test_draws_repeat_with_the_seed():
    first = draw(parameters(drift_scatter=1e-3))[1]
    second = draw(parameters(drift_scatter=1e-3))[1]
    assert numpy.array_equal(first, second)


# ---- correction's own move ----

def test_a_correction_move_sums_the_set_bits_and_the_gain():
    frozen = parameters(leg_scatter=(1e-4, 2e-4, 3e-4, 4e-4, 5e-4, 6e-4), gain_scatter=0.01)
    legs = numpy.array([1.0, -2.0, 0.5, 3.0, 1.0, 1.0])
    # code 5 holds bits 0 and 2, and its correction is -5 steps
    own = 1.0 * 1e-4 + 0.5 * 3e-4
    assert correction_move(5, frozen, legs, 2.0) == pytest.approx(own - 0.01 * 2.0 * 5 * STEP, rel=1e-12)
    assert correction_move(-5, frozen, legs, 2.0) == pytest.approx(own + 0.01 * 2.0 * 5 * STEP, rel=1e-12)
    assert correction_move(0, frozen, legs, 2.0) == 0.0


def test_a_part_at_code_0_keeps_its_residual():
    codes, base = draw(parameters(sigma_offset=0.05e-3))[:2]
    assert numpy.all(codes == 0)
    moved = draw(parameters(sigma_offset=0.05e-3, leg_scatter=(1e-3,) * BITS, gain_scatter=0.1))[1]
    assert numpy.array_equal(base, moved)


def test_one_bit_of_leg_scatter_widens_only_the_parts_that_set_it():
    # Every drawn part with bit 2 set moves by exactly its own draw times
    # 0.4 mV, so over those parts the move has a sigma of 0.4 mV and the
    # others do not move at all.
    legs = (0.0, 0.0, 0.4e-3, 0.0, 0.0, 0.0)
    codes, base = draw(parameters())[:2]
    moved = draw(parameters(leg_scatter=legs))[1]
    holding = numpy.abs(codes) >> 2 & 1 == 1
    assert 100 < holding.sum() < 400
    assert numpy.array_equal(moved[~holding], base[~holding])
    assert numpy.std(moved[holding] - base[holding]) == pytest.approx(0.4e-3, rel=0.12)
    share = holding.mean()
    assert numpy.var(moved) == pytest.approx(numpy.var(base) + share * 0.4e-3 ** 2, rel=0.12)


def test_equal_leg_scatter_grows_with_the_number_of_bits_set():
    codes, base = draw(parameters())[:2]
    moved = draw(parameters(leg_scatter=(0.2e-3,) * BITS))[1]
    count = numpy.array([bin(abs(code)).count("1") for code in codes])
    for bits in (1, 2, 3):
        chosen = count == bits
        assert numpy.std(moved[chosen] - base[chosen]) == pytest.approx(0.2e-3 * bits ** 0.5, rel=0.25)


def test_gain_scatter_moves_a_part_in_proportion_to_its_correction():
    frozen = parameters(gain_scatter=0.05)
    codes, base = draw(parameters())[:2]
    moved = draw(frozen)[1]
    correction = numpy.array([frozen.transfer.change(int(code)) for code in codes])
    trimmed = codes != 0
    ratio = (moved[trimmed] - base[trimmed]) / correction[trimmed]
    assert numpy.std(ratio) == pytest.approx(0.05, rel=0.12)
    assert numpy.var(moved) == pytest.approx(numpy.var(base) + 0.05 ** 2 * numpy.mean(correction ** 2),
                                             rel=0.15)


def test_the_split_adds_up_to_the_residual():
    terms = {}
    frozen = parameters(corner=Transfer(linear_offsets(step=1.05 * STEP)), shift=0.1e-3, drift_gain=-0.04,
                        drift_scatter=0.2e-3, leg_scatter=(0.1e-3,) * BITS, gain_scatter=0.02)
    residuals = draw(frozen, terms=terms)[1]
    assert set(terms) == set(SPLIT)
    assert numpy.allclose(sum(terms.values()) + 0.1e-3, residuals, rtol=0, atol=1e-15)
    assert numpy.std(terms["drift_scatter"]) == pytest.approx(0.2e-3, rel=0.12)
    assert numpy.std(terms["offset_drift"]) == pytest.approx(0.04 * 3e-3, rel=0.12)


@pytest.mark.parametrize("name, value", [
    ("leg_scatter", (1e-4,) * (BITS - 1)), ("leg_scatter", (float("nan"),) * BITS),
    ("leg_scatter", (-1e-4,) + (0.0,) * (BITS - 1)), ("leg_scatter", 1e-4), ("leg_scatter", "1e-4"),
    ("leg_scatter", (None,) * BITS), ("gain_scatter", -0.01), ("gain_scatter", float("inf")),
    ("gain_scatter", "0.01"),
])
def test_a_garbled_correction_scatter_raises(name, value):
    with pytest.raises(ModelError):
        parameters(**{name: value})


def test_the_gain_move_is_read_at_each_code():
    offsets = linear_offsets()
    corner = dict(offsets)
    corner[2], corner[-2] = -2 * 0.9 * STEP, 2 * 0.9 * STEP
    corner[63], corner[-63] = -63 * 1.05 * STEP, 63 * 1.05 * STEP
    point = Transfer(offsets)
    assert point.gain_move(Transfer(corner), 2) == pytest.approx(-0.1, rel=1e-9)
    assert point.gain_move(Transfer(corner), 63) == pytest.approx(0.05, rel=1e-9)
    assert point.gain_move(point, 8) == pytest.approx(0.0, abs=1e-12)


def test_the_landing_kappa_is_the_corner_gain_where_parts_land():
    corner = Transfer(linear_offsets(step=0.97 * STEP))
    assert landing_kappa(parameters(corner=corner)) == pytest.approx(-0.03, rel=1e-9)
    assert landing_kappa(parameters()) == pytest.approx(0.0, abs=1e-12)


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
    # Bit 5 at one and a half times its units, with full scale to match,
    # changes only codes from 32 up, which no part reaches.
    offsets = linear_offsets()
    for side in (1, -1):
        offsets[side * 32] = -side * 48 * STEP
        offsets[side * 63] = -side * 79 * STEP
    assert landing_step(parameters(transfer=Transfer(offsets), sigma_offset=1e-3)) == pytest.approx(
        STEP, rel=1e-9)
