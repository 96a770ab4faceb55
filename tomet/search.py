# ============================================================================
# search.py    offset bisection and trim-code search
# ============================================================================

FULL_LOW   = -64e-3
FULL_HIGH  = 64e-3
RESOLUTION = 0.1e-3
CODE_MAX   = 63


class MeasurementError(Exception):
    pass


class TrimRangeError(MeasurementError):
    """The offset lies beyond the trim range.

    code and neighbour hold the pair clamped at that end of the range, so a
    caller that still wants the residual of the end code can bisect it.
    """

    def __init__(self, message, code, neighbour):
        super().__init__(message)
        self.code = code
        self.neighbour = neighbour


class CountedDecision:
    """Wraps a decision function and counts its calls."""

    def __init__(self, decide):
        self.decide = decide
        self.count = 0

    def __call__(self, value):
        self.count += 1
        return self.decide(value)


# ============================================================================
# BIT reading
# ============================================================================

def read_bit(volts, vdd):
    if volts >= 0.9 * vdd:
        return 1
    if volts <= 0.1 * vdd:
        return 0
    raise MeasurementError(
        f"BIT is mid-rail at {volts:.3f} V with VDD {vdd:.3f} V")


def _decision(decide, value):
    bit = decide(value)
    if bit not in (0, 1):
        raise MeasurementError(f"decision at {value!r} returned {bit!r}, not 0 or 1")
    return int(bit)


# ============================================================================
# Offset bisection
# ============================================================================

def _narrow(decide, low, high, resolution):
    while high - low > resolution:
        middle = 0.5 * (low + high)
        if _decision(decide, middle):
            high = middle
        else:
            low = middle
    return 0.5 * (low + high)


def bisect_offset(decide, low=FULL_LOW, high=FULL_HIGH, resolution=RESOLUTION):
    at_low = _decision(decide, low)
    at_high = _decision(decide, high)

    if at_low == at_high:
        raise MeasurementError(
            f"BIT is {at_low} at both {low * 1e3:+.2f} mV and {high * 1e3:+.2f} mV, "
            f"so the tile is stuck or its offset is outside the bracket")
    if at_low == 1:
        raise MeasurementError(
            f"BIT is 1 at {low * 1e3:+.2f} mV and 0 at {high * 1e3:+.2f} mV, "
            f"so the sense of the decision is swapped")

    return _narrow(decide, low, high, resolution)


def bisect_near(decide, guess, half_width, resolution=RESOLUTION):
    low = max(guess - half_width, FULL_LOW)
    high = min(guess + half_width, FULL_HIGH)

    if _decision(decide, low) == 0 and _decision(decide, high) == 1:
        return _narrow(decide, low, high, resolution)

    # A bracket that does not flip, or flips the wrong way, says nothing
    # about the offset, so only the full bracket may raise.
    return bisect_offset(decide, resolution=resolution)


def bisect_from(decide, guess, step, resolution=RESOLUTION):
    """Bisects an offset expected near guess, stepping out from it.

    One decision at guess gives the side. Steps of 1, 2, 4 ... times step
    away from guess find the first input that flips, and the last step is
    bisected. An offset that close to its guess costs two or three decisions
    where a fixed bracket costs seven or more. A search that leaves the full
    bracket without a flip falls back to it, so only the full bracket raises.
    """
    bit = _decision(decide, guess)
    sign = -1 if bit else 1          # BIT 1 at guess: the offset lies below it
    near, distance = guess, step
    while FULL_LOW <= guess + sign * distance <= FULL_HIGH:
        far = guess + sign * distance
        if _decision(decide, far) != bit:
            low, high = sorted((near, far))
            return _narrow(decide, low, high, resolution)
        near, distance = far, 2 * distance
    return bisect_offset(decide, resolution=resolution)


# ============================================================================
# Trim code
# ============================================================================

def find_trim_code(decide_at_code, start=None):
    """Returns (code, code + 1): BIT is 0 at code and 1 at code + 1.

    The search runs on the virtual ends -64 (BIT 0) and +64 (BIT 1). With no
    start, the 128 possible boundaries of the 127 codes take exactly 7
    decisions. A start code that the part's offset predicts is decided
    first, and steps of 1, 2, 4 ... codes away from it find the boundary, so
    a start within a code or two costs two to four decisions.
    """
    below, above = -CODE_MAX - 1, CODE_MAX + 1
    if start is not None:
        start = max(-CODE_MAX, min(CODE_MAX, int(start)))
        rising = not _decision(decide_at_code, start)
        below, above = (start, above) if rising else (below, start)
        distance = 1
        while above - below > distance:
            probe = start + distance if rising else start - distance
            if _decision(decide_at_code, probe):
                above = probe
            else:
                below = probe
            if (above == probe) == rising:
                break
            distance *= 2
    while above - below > 1:
        middle = (below + above) // 2
        if _decision(decide_at_code, middle):
            above = middle
        else:
            below = middle

    if below < -CODE_MAX:
        raise TrimRangeError(
            f"BIT is 1 at every code down to {-CODE_MAX}, "
            f"so the offset is below the trim range", -CODE_MAX, -CODE_MAX + 1)
    if above > CODE_MAX:
        raise TrimRangeError(
            f"BIT is 0 at every code up to {CODE_MAX}, "
            f"so the offset is above the trim range", CODE_MAX, CODE_MAX - 1)
    return below, above


def smaller_residual(codes, residual_at):
    """Returns (code, residual) of the code whose bisected |V_os| is smaller."""
    residuals = {code: residual_at(code) for code in codes}
    code = min(residuals, key=lambda candidate: abs(residuals[candidate]))
    return code, residuals[code]


def bisect_signed(decide, sign, half_width, resolution=RESOLUTION):
    """Bisects an offset already known to lie on one side of zero.

    The decision at zero is taken as known (BIT is 1 - sign's bit there), so
    only the far end is decided before narrowing. A far end that does not
    flip falls back to the full bracket.
    """
    far = sign * half_width
    if _decision(decide, far) == int(sign > 0):
        low, high = sorted((0.0, far))
        return _narrow(decide, low, high, resolution)
    return bisect_offset(decide, resolution=resolution)


def nearer_residual(pair, set_code, decide, half_width, resolution=RESOLUTION):
    """Returns (code, residual) of the pair (below, above) nearer to zero.

    BIT is 0 at below and 1 at above with no input, so the residual is
    positive at below and negative at above. The first is bisected. One
    decision at minus that residual then tells whether the second can be
    smaller, and only then is it bisected, inside that residual.
    """
    below, above = pair
    set_code(below)
    first = bisect_signed(decide, +1, half_width, resolution)

    if first <= resolution:
        return below, first

    set_code(above)
    if _decision(decide, -first) == 1:
        return below, first
    return above, _narrow(decide, -first, 0.0, resolution)


# ============================================================================
# Trim pins
# ============================================================================

def code_pins(code):
    """Returns the levels of T6..T0, T6 first."""
    if isinstance(code, bool) or not isinstance(code, int):
        raise ValueError(f"trim code {code!r} is not an integer")
    if abs(code) > CODE_MAX:
        raise ValueError(f"trim code {code} is beyond +-{CODE_MAX}")

    magnitude = abs(code)
    return (int(code < 0),) + tuple((magnitude >> bit) & 1 for bit in range(5, -1, -1))


def pins_code(pins):
    """Inverse of code_pins; a negative zero (T6 = 1, T5..T0 = 0) reads as 0."""
    pins = tuple(pins)
    if len(pins) != 7 or any(level not in (0, 1) for level in pins):
        raise ValueError(f"trim pins {pins!r} are not seven levels of 0 or 1")

    magnitude = 0
    for level in pins[1:]:
        magnitude = 2 * magnitude + level
    return -magnitude if pins[0] else magnitude
