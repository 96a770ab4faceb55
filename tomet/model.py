# ============================================================================
# model.py    bit probability and entropy after a frozen trim
# ============================================================================

import math
from dataclasses import dataclass, field

import numpy

CODE_MAX = 63
BITS     = 6
PARTS    = 500
SEED     = 20261223

# Codes at which the transfer is measured on each side. The midpoint 31
# holds every bit below the top one, so the largest carry is exact. An
# error in any measured code then moves the change at codes up to 25 by at
# most half of it, where midpoint 21 moves them by up to 1.7 times and 42
# by up to 0.95 times.
MIDPOINT = 31
POWERS = tuple(1 << bit for bit in range(BITS))
TRANSFER_CODES = POWERS + (MIDPOINT, CODE_MAX)


class ModelError(ValueError):
    pass


# ============================================================================
# Equations
# ============================================================================

def bit_probability(residual, sigma_n):
    """p = Phi(V_res / sigma_n)."""
    if not sigma_n > 0:
        raise ModelError(f"noise sigma {sigma_n!r} is not positive")
    return 0.5 * (1.0 + math.erf(residual / (sigma_n * math.sqrt(2.0))))


def shannon_entropy(p):
    """H(p) = -p log2 p - (1 - p) log2(1 - p)."""
    if not 0.0 <= p <= 1.0:
        raise ModelError(f"probability {p!r} is outside 0 to 1")
    if p in (0.0, 1.0):
        return 0.0
    return -p * math.log2(p) - (1.0 - p) * math.log2(1.0 - p)


def _finite(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ModelError(f"{name} = {value!r} is not a number")
    if not math.isfinite(value):
        raise ModelError(f"{name} = {value!r} is not finite")
    return float(value)


# ============================================================================
# Trim transfer
# ============================================================================

class SideTransfer:
    """Offset change against code magnitude on one side, from its bit weights.

    A unit's share grows with the number of units on, so the change at a
    code is its bits' weights, each divided by the expansion E at its own
    unit count, times E at the code's count:

        T(c) = E(n) * sum over set bits k of w_k / E(2^k),   n = |c|

    with ln E = a x + b x^2 and x = n / 63. Only the shape of E counts, so
    a and b are fitted exactly to the changes at the midpoint and at full
    scale. A single bit is then its own weight, so a bit drawn short shows
    as a step of its own size at its carry.
    """

    def __init__(self, side, changes):
        if side not in (1, -1):
            raise ModelError(f"side {side!r} is not +1 or -1")
        self.side = side
        values = {}
        for magnitude in TRANSFER_CODES:
            if magnitude not in changes:
                raise ModelError(f"no change measured at trim code {side * magnitude:+d}")
            value = _finite(f"change at code {side * magnitude:+d}", changes[magnitude])
            if not side * value < 0:
                raise ModelError(f"offset does not fall with the code at {side * magnitude:+d} "
                                 f"({value * 1e3:+.3f} mV)")
            values[magnitude] = value
        self.weights = numpy.array([values[power] for power in POWERS])
        self.full = values[CODE_MAX]
        self.middle = values[MIDPOINT]
        self.shape = fit_expansion(numpy.abs(self.weights),
                                   {MIDPOINT: abs(self.middle), CODE_MAX: abs(self.full)})

    def expansion(self, units):
        """E at a unit count, 1 at a single unit."""
        return expansion(self.shape, units)

    def change(self, magnitude):
        if magnitude == 0:
            return 0.0
        return -self.side * _bit_sum(numpy.abs(self.weights), self.shape, magnitude)


def set_bits(magnitude):
    return [bit for bit in range(BITS) if magnitude >> bit & 1]


def expansion(shape, units):
    slope, bend = shape
    share = units / CODE_MAX
    return math.exp(slope * share + bend * share * share)


def _bit_sum(weights, shape, magnitude):
    scale = expansion(shape, magnitude)
    return scale * sum(weights[bit] / expansion(shape, 1 << bit) for bit in set_bits(magnitude))


def fit_expansion(weights, targets, iterations=60):
    """(a, b) of ln E = a x + b x^2 that give the target changes at their codes.

    weights and targets are magnitudes. Each equation is a log-sum-exp of
    terms linear in a and b, so Newton's method from zero converges in a
    few steps wherever a solution exists.
    """
    codes = sorted(targets)
    shape = numpy.zeros(2)
    for _ in range(iterations):
        error = numpy.empty(2)
        jacobian = numpy.empty((2, 2))
        for row, code in enumerate(codes):
            share = code / CODE_MAX
            bits = set_bits(code)
            powers = numpy.array([[share - (1 << bit) / CODE_MAX, share ** 2 - ((1 << bit) / CODE_MAX) ** 2]
                                  for bit in bits])
            terms = numpy.array([weights[bit] for bit in bits]) * numpy.exp(powers @ shape)
            total = terms.sum()
            error[row] = math.log(total) - math.log(targets[code])
            jacobian[row] = (terms / total) @ powers
        if numpy.max(numpy.abs(error)) < 1e-13:
            return float(shape[0]), float(shape[1])
        try:
            shape = shape - numpy.linalg.solve(jacobian, error)
        except numpy.linalg.LinAlgError:
            raise ModelError("the expansion cannot be fitted to the measured codes") from None
        if not numpy.all(numpy.isfinite(shape)):
            break
    raise ModelError(f"no smooth expansion gives the changes at codes {codes}")


class Transfer:
    """Offset against trim code, from offsets measured at 0, +-2^k, the midpoint and +-63."""

    def __init__(self, offsets):
        if 0 not in offsets:
            raise ModelError("no offset measured at trim code +0")
        self.offsets = {0: _finite("offset at code +0", offsets[0])}
        for code in TRANSFER_CODES + tuple(-code for code in TRANSFER_CODES):
            if code not in offsets:
                raise ModelError(f"no offset measured at trim code {code:+d}")
            self.offsets[code] = _finite(f"offset at code {code:+d}", offsets[code])
        self.sides = {side: SideTransfer(side, {magnitude: self.offsets[side * magnitude] - self.offsets[0]
                                                for magnitude in TRANSFER_CODES})
                      for side in (1, -1)}

    def change(self, code):
        """Offset at code less that at code 0."""
        if code == 0:
            return 0.0
        return self.sides[1 if code > 0 else -1].change(abs(code))

    def changes(self):
        return numpy.array([self.change(code) for code in range(-CODE_MAX, CODE_MAX + 1)])

    def weight(self, side, bit):
        return float(self.sides[side].weights[bit])

    def compression(self, side):
        """Full-scale change over the sum of the single-bit changes, less one."""
        return self.sides[side].full / float(numpy.sum(self.sides[side].weights)) - 1.0

    def gain_move(self, other, code):
        """Trim gain of other over this one across codes -c and +c, less one."""
        span = self.change(-code) - self.change(code)
        return (other.change(-code) - other.change(code)) / span - 1.0


def choose_code(offset, changes):
    """Code whose residual offset + change is smallest, on the model's own transfer."""
    return int(numpy.argmin(numpy.abs(offset + changes))) - CODE_MAX


# ============================================================================
# Parameters and draws
# ============================================================================

@dataclass
class Parameters:
    """Everything in volts except drift_gain, which is a ratio.

    transfer       trim transfer at the trim point, on which each part is trimmed
    corner         trim transfer at the corner, the trim point's when omitted
    sigma_offset   untrimmed offset sigma at the trim point
    noise          decision noise sigma_n at the corner
    shift          nominal code-0 offset at the corner less that at the trim point
    drift_gain     part's own offset drift per volt of its offset at the trim point
    drift_scatter  sigma of the drift that does not follow the offset
    leg_scatter    sigma of each bit's correction move from its own legs' mismatch
    gain_scatter   sigma of the correction's move per volt of correction, from
                   the devices that scale every leg of a side
    """
    transfer:      Transfer
    sigma_offset:  float
    noise:         float
    corner:        Transfer = None
    shift:         float = 0.0
    drift_gain:    float = 0.0
    drift_scatter: float = 0.0
    leg_scatter:   tuple = (0.0,) * BITS
    gain_scatter:  float = 0.0
    extra:         dict = field(default_factory=dict)

    def __post_init__(self):
        if self.corner is None:
            self.corner = self.transfer
        for name in ("transfer", "corner"):
            if not isinstance(getattr(self, name), Transfer):
                raise ModelError(f"the trim transfer ({name}) is missing")
        for name in ("sigma_offset", "noise", "shift", "drift_gain", "drift_scatter", "gain_scatter"):
            setattr(self, name, _finite(name, getattr(self, name)))
        for name in ("sigma_offset", "noise"):
            if not getattr(self, name) > 0:
                raise ModelError(f"{name} = {getattr(self, name)!r} is not positive")
        for name in ("drift_scatter", "gain_scatter"):
            if getattr(self, name) < 0:
                raise ModelError(f"{name} = {getattr(self, name)!r} is negative")

        legs = self.leg_scatter
        if isinstance(legs, (str, bytes)) or not hasattr(legs, "__len__") or len(legs) != BITS:
            raise ModelError(f"leg_scatter = {legs!r} does not hold one sigma for each of {BITS} bits")
        self.leg_scatter = numpy.array([_finite(f"leg_scatter of bit {bit}", value)
                                        for bit, value in enumerate(legs)])
        if numpy.any(self.leg_scatter < 0):
            raise ModelError(f"leg_scatter = {legs!r} holds a negative sigma")


def residual_at_corner(offset, code, parameters, drift=0.0, correction_move=0.0):
    """V_res = offset + shift + drift + T_corner(code) + correction move, offset taken at the trim point."""
    return offset + parameters.shift + drift + parameters.corner.change(code) + correction_move


def correction_move(code, parameters, legs, gain):
    """Move of a part's own correction error from the trim point to the corner.

        dC = sum over set bits k of s_k z_k + g y T(c)

    s_k is the leg scatter of bit k and g the gain scatter, each times a
    unit normal draw of the part (z_k for its legs, y for the devices that
    scale them). T(c) is the correction at the trim point. Side A takes the
    sigmas of side B, whose legs it mirrors.
    """
    return leg_move(code, parameters, legs) + parameters.gain_scatter * gain * parameters.transfer.change(code)


def leg_move(code, parameters, legs):
    """The legs' own part of the correction move, sum over set bits k of s_k z_k."""
    return sum(parameters.leg_scatter[bit] * legs[bit] for bit in set_bits(abs(code)))


def _drawn_offsets(parameters, parts, seed):
    """Generator and untrimmed offsets of the drawn parts, in drawing order."""
    generator = numpy.random.default_rng(seed)
    return generator, generator.normal(0.0, parameters.sigma_offset, parts)


def draw(parameters, parts=PARTS, seed=SEED, terms=None):
    """Code, residual at the corner and entropy of each drawn part.

    terms, a dict when given, receives each part's residual split into the
    trim point's residual, the drift that follows the offset, the drift
    scatter, the trim gain's move, the legs' own move and the gain scatter's.
    """
    generator, offsets = _drawn_offsets(parameters, parts, seed)
    scatter = generator.normal(0.0, 1.0, parts) * parameters.drift_scatter
    legs = generator.normal(0.0, 1.0, (parts, BITS))
    gains = generator.normal(0.0, 1.0, parts)

    nominal = parameters.transfer.offsets[0]
    changes = parameters.transfer.changes()
    codes = numpy.empty(parts, dtype=int)
    residuals = numpy.empty(parts)
    entropies = numpy.empty(parts)
    split = {name: numpy.empty(parts) for name in SPLIT}
    for index, offset in enumerate(offsets):
        untrimmed = nominal + offset
        code = choose_code(untrimmed, changes)
        following = parameters.drift_gain * offset
        own = leg_move(code, parameters, legs[index])
        move = correction_move(code, parameters, legs[index], gains[index])
        codes[index] = code
        residuals[index] = residual_at_corner(untrimmed, code, parameters, following + scatter[index], move)
        entropies[index] = shannon_entropy(bit_probability(residuals[index], parameters.noise))

        split["trim_point"][index] = untrimmed + parameters.transfer.change(code)
        split["offset_drift"][index] = following
        split["drift_scatter"][index] = scatter[index]
        split["gain_move"][index] = parameters.corner.change(code) - parameters.transfer.change(code)
        split["legs"][index] = own
        split["gain_scatter"][index] = move - own
    if terms is not None:
        terms.update(split)
    return codes, residuals, entropies


SPLIT = ("trim_point", "offset_drift", "drift_scatter", "gain_move", "legs", "gain_scatter")


def median_entropy(parameters, parts=PARTS, seed=SEED):
    _, residuals, entropies = draw(parameters, parts, seed)
    return float(numpy.median(entropies)), float(numpy.std(residuals))


def landing_kappa(parameters, parts=PARTS, seed=SEED):
    """Trim gain's move from the trim point to the corner where the drawn parts land.

    It is the least-squares slope of the corner's correction on the trim
    point's over the parts' chosen codes, less one.
    """
    codes = draw(parameters, parts, seed)[0]
    point = numpy.array([parameters.transfer.change(int(code)) for code in codes])
    corner = numpy.array([parameters.corner.change(int(code)) for code in codes])
    if not numpy.any(point):
        raise ModelError("every drawn part lands at code 0")
    return float(numpy.sum(point * corner) / numpy.sum(point * point)) - 1.0


def landing_step(parameters, parts=PARTS, seed=SEED):
    """Trim step where the drawn parts land, in volts.

    A part trimmed to code c holds a residual spread over half of each of
    the steps beside c, so each code counts with the mean of its two
    adjacent steps (the one step at the end of the range), weighted by the
    number of drawn parts that choose it. The parts are those of draw.
    """
    _, offsets = _drawn_offsets(parameters, parts, seed)
    changes = parameters.transfer.changes()
    steps = numpy.abs(numpy.diff(changes))
    widths = numpy.empty(len(changes))
    widths[0], widths[-1] = steps[0], steps[-1]
    widths[1:-1] = 0.5 * (steps[:-1] + steps[1:])

    nominal = parameters.transfer.offsets[0]
    codes = [choose_code(nominal + offset, changes) for offset in offsets]
    return float(numpy.mean(widths[numpy.array(codes) + CODE_MAX]))
