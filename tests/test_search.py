# ============================================================================
# test_search.py    bisection and trim search on known answers
# ============================================================================

import math

import pytest

from tomet.search import (CountedDecision, MeasurementError, TrimRangeError,
                          bisect_from, bisect_near, bisect_offset, bisect_signed, code_pins,
                          find_trim_code, nearer_residual, pins_code, read_bit,
                          smaller_residual)

RESOLUTION = 0.1e-3
Q0         = 0.64e-3
U          = 0.0046


def tile(offset):
    return lambda volts: int(volts > offset)


def transfer(offset, code):
    legs = math.log(1 + abs(code) * U) / U
    return offset - math.copysign(Q0 * legs, code)


def best_code(offset):
    return min(range(-63, 64), key=lambda code: abs(transfer(offset, code)))


# ============================================================================
# BIT reading
# ============================================================================

def test_bit_levels():
    assert read_bit(1.2, 1.2) == 1
    assert read_bit(1.08, 1.2) == 1
    assert read_bit(0.12, 1.2) == 0
    assert read_bit(-0.01, 1.2) == 0


@pytest.mark.parametrize("volts", [0.6, 0.13, 1.07])
def test_mid_rail_bit_raises(volts):
    with pytest.raises(MeasurementError, match="mid-rail"):
        read_bit(volts, 1.2)


# ============================================================================
# Offset bisection
# ============================================================================

@pytest.mark.parametrize("offset", [12.34e-3, -12.34e-3, 3.07e-3, -41.6e-3, 0.0, 63.9e-3])
def test_bisection_finds_offset(offset):
    decide = CountedDecision(tile(offset))
    found = bisect_offset(decide)
    assert abs(found - offset) <= RESOLUTION / 2
    assert decide.count == 13


def test_bisection_honours_resolution():
    found = bisect_offset(tile(-7.777e-3), resolution=0.01e-3)
    assert abs(found + 7.777e-3) <= 0.005e-3


@pytest.mark.parametrize("decide, message", [
    (lambda volts: 0, "both"),
    (lambda volts: 1, "both"),
    (tile(80e-3), "both"),
    (tile(-80e-3), "both"),
    (lambda volts: int(volts < 12.34e-3), "swapped"),
])
def test_bad_bracket_raises(decide, message):
    with pytest.raises(MeasurementError, match=message):
        bisect_offset(decide)


def test_decision_other_than_bit_raises():
    with pytest.raises(MeasurementError, match="not 0 or 1"):
        bisect_offset(lambda volts: 0.5)


def test_narrow_bisection_with_good_guess():
    decide = CountedDecision(tile(-5.43e-3))
    found = bisect_near(decide, guess=-5.0e-3, half_width=2e-3)
    assert abs(found + 5.43e-3) <= RESOLUTION / 2
    assert decide.count == 8


def test_narrow_bisection_falls_back_on_wrong_guess():
    decide = CountedDecision(tile(21.5e-3))
    found = bisect_near(decide, guess=-5.0e-3, half_width=2e-3)
    assert abs(found - 21.5e-3) <= RESOLUTION / 2
    assert decide.count == 2 + 13


def test_narrow_bisection_raises_only_on_full_bracket():
    decide = CountedDecision(lambda volts: 1)
    with pytest.raises(MeasurementError, match="both"):
        bisect_near(decide, guess=0.0, half_width=2e-3)
    assert decide.count == 3


@pytest.mark.parametrize("offset, guess", [(-5.0e-3, -4.8e-3), (-5.0e-3, 0.0), (7.31e-3, 0.0),
                                           (30.2e-3, 0.0), (-0.02e-3, 0.0), (0.0, 0.0)])
def test_stepping_bisection_finds_offset(offset, guess):
    decide = CountedDecision(tile(offset))
    found = bisect_from(decide, guess, 1e-3)
    assert abs(found - offset) <= RESOLUTION / 2


def test_stepping_bisection_is_short_near_its_guess():
    decide = CountedDecision(tile(-5.03e-3))
    found = bisect_from(decide, -5.0e-3, 0.05e-3)
    assert abs(found + 5.03e-3) <= RESOLUTION / 2
    assert decide.count == 2


@pytest.mark.parametrize("decide, message", [(lambda volts: 1, "both"),
                                             (lambda volts: int(volts < 3e-3), "swapped")])
def test_stepping_bisection_raises_only_on_full_bracket(decide, message):
    with pytest.raises(MeasurementError, match=message):
        bisect_from(decide, 0.0, 1e-3)


# ============================================================================
# Trim code
# ============================================================================

@pytest.mark.parametrize("offset", [0.0, 0.3e-3, 7.2e-3, -7.2e-3, 19.9e-3, -26.1e-3,
                                    34.9e-3, -34.9e-3])
def test_trim_search_brackets_best_code(offset):
    decide = CountedDecision(lambda code: int(0.0 > transfer(offset, code)))
    code, neighbour = find_trim_code(decide)
    assert neighbour == code + 1
    assert transfer(offset, code) >= 0 > transfer(offset, neighbour)
    assert best_code(offset) in (code, neighbour)
    assert decide.count == 7


@pytest.mark.parametrize("offset", [0.0, 0.3e-3, 7.2e-3, -7.2e-3, 19.9e-3, -26.1e-3,
                                    34.9e-3, -34.9e-3])
@pytest.mark.parametrize("start", [None, -63, -9, 0, 5, 11, 30, 63])
def test_trim_search_from_any_start_brackets_best_code(offset, start):
    decide = CountedDecision(lambda code: int(0.0 > transfer(offset, code)))
    code, neighbour = find_trim_code(decide, start)
    assert neighbour == code + 1
    assert transfer(offset, code) >= 0 > transfer(offset, neighbour)
    assert best_code(offset) in (code, neighbour)
    assert decide.count <= 2 * 7          # a start at the far end costs twice the plain search


def test_trim_search_near_its_start_is_short():
    offset = 7.2e-3
    decide = CountedDecision(lambda code: int(0.0 > transfer(offset, code)))
    code, _ = find_trim_code(decide, best_code(offset))
    assert decide.count == 2
    decide.count = 0
    find_trim_code(decide, code + 3)
    assert decide.count == 5            # steps of 1, 2 and 4 codes down, then one bisection


@pytest.mark.parametrize("start", [None, 0, 40, 63])
@pytest.mark.parametrize("offset, pair", [(40e-3, (63, 62)), (-40e-3, (-63, -62))])
def test_offset_beyond_trim_range_raises_from_any_start(offset, pair, start):
    decide = lambda code: int(0.0 > transfer(offset, code))
    with pytest.raises(TrimRangeError, match="trim range") as raised:
        find_trim_code(decide, start)
    assert (raised.value.code, raised.value.neighbour) == pair


@pytest.mark.parametrize("offset, pair", [(40e-3, (63, 62)), (-40e-3, (-63, -62))])
def test_offset_beyond_trim_range_raises(offset, pair):
    decide = CountedDecision(lambda code: int(0.0 > transfer(offset, code)))
    with pytest.raises(TrimRangeError, match="trim range") as raised:
        find_trim_code(decide)
    assert (raised.value.code, raised.value.neighbour) == pair
    assert decide.count == 7


def test_smaller_residual_is_kept():
    offset = 10.0e-3
    code, neighbour = find_trim_code(lambda code: int(0.0 > transfer(offset, code)))
    chosen, residual = smaller_residual((code, neighbour), lambda code: transfer(offset, code))
    assert chosen == best_code(offset)
    assert residual == pytest.approx(transfer(offset, chosen))


class TrimmedTile:
    """A tile of known offset on the logarithmic transfer, one code at a time."""

    def __init__(self, offset):
        self.offset = offset
        self.code = 0
        self.decide = CountedDecision(lambda volts: int(volts > transfer(self.offset, self.code)))

    def set_code(self, code):
        self.code = code


@pytest.mark.parametrize("offset, sign", [(0.37e-3, 1), (1.21e-3, 1), (-0.37e-3, -1),
                                          (-1.21e-3, -1)])
def test_signed_bisection_finds_offset(offset, sign):
    decide = CountedDecision(tile(offset))
    found = bisect_signed(decide, sign, 1.5e-3, 0.05e-3)
    assert abs(found - offset) <= 0.05e-3 / 2
    assert decide.count == 6


@pytest.mark.parametrize("offset", [2.7e-3, 5.1e-3])
def test_signed_bisection_falls_back_on_wrong_side(offset):
    decide = CountedDecision(tile(offset))
    found = bisect_signed(decide, 1, 1.5e-3, 0.05e-3)
    assert abs(found - offset) <= 0.05e-3 / 2
    assert decide.count > 6


@pytest.mark.parametrize("offset", [10.0e-3, 10.3e-3, 10.5e-3, -7.7e-3, -7.95e-3, 0.31e-3,
                                    22.2e-3])
def test_nearer_residual_picks_the_smaller(offset):
    part = TrimmedTile(offset)
    pair = find_trim_code(lambda code: int(0.0 > transfer(offset, code)))
    chosen, residual = nearer_residual(pair, part.set_code, part.decide, 1.5e-3, 0.05e-3)
    assert chosen == best_code(offset)
    assert abs(residual - transfer(offset, chosen)) <= 0.05e-3 / 2


def test_nearer_residual_in_both_orders():
    # The same two residuals, the smaller first and then second
    for below, above in ((0.2e-3, -0.5e-3), (0.5e-3, -0.2e-3)):
        residuals = {4: below, 5: above}
        state = {"code": None}
        decide = CountedDecision(lambda volts: int(volts > residuals[state["code"]]))
        chosen, residual = nearer_residual((4, 5), lambda code: state.update(code=code),
                                           decide, 1.5e-3, 0.05e-3)
        expected = 4 if below < -above else 5
        assert chosen == expected
        assert abs(residual - residuals[expected]) <= 0.05e-3 / 2


def test_nearer_residual_saves_decisions():
    offset = 10.3e-3
    part = TrimmedTile(offset)
    pair = find_trim_code(lambda code: int(0.0 > transfer(offset, code)))
    nearer_residual(pair, part.set_code, part.decide, 1.5e-3, 0.05e-3)
    assert part.decide.count < 2 * 8


# ============================================================================
# Trim pins
# ============================================================================

@pytest.mark.parametrize("code, pins", [
    (0,   (0, 0, 0, 0, 0, 0, 0)),
    (1,   (0, 0, 0, 0, 0, 0, 1)),
    (-1,  (1, 0, 0, 0, 0, 0, 1)),
    (37,  (0, 1, 0, 0, 1, 0, 1)),
    (-42, (1, 1, 0, 1, 0, 1, 0)),
    (63,  (0, 1, 1, 1, 1, 1, 1)),
    (-63, (1, 1, 1, 1, 1, 1, 1)),
])
def test_code_pins(code, pins):
    assert code_pins(code) == pins
    assert pins_code(pins) == code


def test_every_code_round_trips():
    assert [pins_code(code_pins(code)) for code in range(-63, 64)] == list(range(-63, 64))
    assert pins_code((1, 0, 0, 0, 0, 0, 0)) == 0


@pytest.mark.parametrize("code", [64, -64, 100, 1.0, True])
def test_code_beyond_range_raises(code):
    with pytest.raises(ValueError):
        code_pins(code)


@pytest.mark.parametrize("pins", [(0, 1, 1), (0, 0, 0, 0, 0, 0, 2)])
def test_bad_pins_raise(pins):
    with pytest.raises(ValueError):
        pins_code(pins)
