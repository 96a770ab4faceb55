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

# Codes at which the transfer is measured on each side
POWERS = tuple(1 << bit for bit in range(BITS))
TRANSFER_CODES = POWERS + (CODE_MAX,)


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

class Transfer:
    """Offset change against trim code, from offsets measured at 0, +-2^k and +-63.

    A leg's share grows with the number of units switched on and falls again
    near full scale, so the sum of the single-bit changes misses a multi-bit
    code by up to 2 mV. The change at code c is therefore c times the
    strength per unit, interpolated in log2 |c| between the measured codes.
    """

    def __init__(self, offsets):
        self.offsets = {}
        for code in (0,) + TRANSFER_CODES + tuple(-code for code in TRANSFER_CODES):
            if code not in offsets:
                raise ModelError(f"no offset measured at trim code {code:+d}")
            self.offsets[code] = _finite(f"offset at code {code:+d}", offsets[code])

        self.strength = {}
        for side in (1, -1):
            per_unit = [(self.offsets[side * code] - self.offsets[0]) / code
                        for code in TRANSFER_CODES]
            if not all(side * value < 0 for value in per_unit):
                raise ModelError(f"offset does not fall with the code on side {side:+d}")
            self.strength[side] = numpy.array(per_unit)
        self.knots = numpy.log2(numpy.array(TRANSFER_CODES, dtype=float))

    def change(self, code):
        """Offset at code less that at code 0."""
        if code == 0:
            return 0.0
        side = 1 if code > 0 else -1
        per_unit = numpy.interp(math.log2(abs(code)), self.knots, self.strength[side])
        return abs(code) * float(per_unit)

    @classmethod
    def bracket(cls, code):
        """The measured codes that the change at code is interpolated from."""
        if code == 0:
            return ()
        side = 1 if code > 0 else -1
        below = max(known for known in TRANSFER_CODES if known <= abs(code))
        above = min(known for known in TRANSFER_CODES if known >= abs(code))
        return tuple(sorted({side * below, side * above}, key=abs))


    def changes(self):
        return numpy.array([self.change(code) for code in range(-CODE_MAX, CODE_MAX + 1)])

    def weight(self, side, bit):
        return self.offsets[side * (1 << bit)] - self.offsets[0]

    def compression(self, side):
        """Full-scale change over the sum of the single-bit changes, less one."""
        total = sum(self.weight(side, bit) for bit in range(BITS))
        return (self.offsets[side * CODE_MAX] - self.offsets[0]) / total - 1.0


def change_between(code, changes):
    """Change at code from the changes measured at its bracket, as Transfer.change."""
    if code == 0:
        return 0.0
    bracket = Transfer.bracket(code)
    missing = [known for known in bracket if known not in changes]
    if missing:
        raise ModelError(f"no change measured at codes {missing}")
    if len(bracket) == 1:
        return _finite(f"change at code {code:+d}", changes[code])
    low, high = bracket
    per_unit = numpy.interp(math.log2(abs(code)), [math.log2(abs(low)), math.log2(abs(high))],
                            [_finite("change", changes[low]) / abs(low),
                             _finite("change", changes[high]) / abs(high)])
    return abs(code) * float(per_unit)


def choose_code(offset, changes):
    """Code whose residual offset + change is smallest, on the model's own transfer."""
    return int(numpy.argmin(numpy.abs(offset + changes))) - CODE_MAX


# ============================================================================
# Parameters and draws
# ============================================================================

@dataclass
class Parameters:
    """Everything in volts except kappa and drift_gain, which are ratios.

    sigma_offset   untrimmed offset sigma at the trim point
    noise          decision noise sigma_n at the corner
    kappa          trim gain at the corner over that at the trim point, less one
    shift          nominal code-0 offset at the corner less that at the trim point
    drift_gain     part's own offset drift per volt of its offset at the trim point
    drift_scatter  sigma of the drift that does not follow the offset
    """
    transfer:      Transfer
    sigma_offset:  float
    noise:         float
    kappa:         float = 0.0
    shift:         float = 0.0
    drift_gain:    float = 0.0
    drift_scatter: float = 0.0
    extra:         dict = field(default_factory=dict)

    def __post_init__(self):
        if not isinstance(self.transfer, Transfer):
            raise ModelError("the trim transfer is missing")
        for name in ("sigma_offset", "noise", "kappa", "shift", "drift_gain", "drift_scatter"):
            setattr(self, name, _finite(name, getattr(self, name)))
        for name in ("sigma_offset", "noise"):
            if not getattr(self, name) > 0:
                raise ModelError(f"{name} = {getattr(self, name)!r} is not positive")
        if self.drift_scatter < 0:
            raise ModelError(f"drift_scatter = {self.drift_scatter!r} is negative")
        if not -1.0 < self.kappa < 1.0:
            raise ModelError(f"kappa = {self.kappa!r} is outside -1 to 1")


def residual_at_corner(offset, code, parameters, drift=0.0):
    """V_res = offset + shift + drift + (1 + kappa) T(code), offset taken at the trim point."""
    change = parameters.transfer.change(code)
    return offset + parameters.shift + drift + (1.0 + parameters.kappa) * change


def _drawn_offsets(parameters, parts, seed):
    """Generator and untrimmed offsets of the drawn parts, in drawing order."""
    generator = numpy.random.default_rng(seed)
    return generator, generator.normal(0.0, parameters.sigma_offset, parts)


def draw(parameters, parts=PARTS, seed=SEED):
    """Residual at the corner and entropy of each drawn part."""
    generator, offsets = _drawn_offsets(parameters, parts, seed)
    scatter = generator.normal(0.0, 1.0, parts) * parameters.drift_scatter

    nominal = parameters.transfer.offsets[0]
    changes = parameters.transfer.changes()
    residuals = numpy.empty(parts)
    entropies = numpy.empty(parts)
    for index, offset in enumerate(offsets):
        untrimmed = nominal + offset
        code = choose_code(untrimmed, changes)
        drift = parameters.drift_gain * offset + scatter[index]
        residuals[index] = residual_at_corner(untrimmed, code, parameters, drift)
        entropies[index] = shannon_entropy(bit_probability(residuals[index], parameters.noise))
    return residuals, entropies


def median_entropy(parameters, parts=PARTS, seed=SEED):
    residuals, entropies = draw(parameters, parts, seed)
    return float(numpy.median(entropies)), float(numpy.std(residuals))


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
