# ============================================================================
# sensitivity.py    offset sensitivities to device mismatch, one part
# ============================================================================

import math
import os

import numpy

from tomet.ngspice import Session
from tomet.search import MeasurementError
from tomet.tilebench import ROOT

# ---- kit mismatch, one sigma ----
THRESHOLD_UM   = {"nmos": 3.9e-3, "pmos": 2.2e-3}
FACTOR_UM      = {"nmos": 0.005,  "pmos": 0.0033}
WIDTH_ERROR    = 4e-9
LENGTH_ERROR   = 2e-9

# ---- linear read ----
CALIBRATION    = 1e-3
READ_GAIN      = 20.0
READ_LIMIT     = 0.5e-3
READS          = 3

NODES = {"a", "b"}


# ============================================================================
# Linear read of the offset
# ============================================================================

class LinearRead:
    """Offset from the early split of one release, before the latch limits.

    While the split is small it is G (x - V_os), so one transient gives V_os.
    The gain and the read time are set from two releases at +-1 mV about a
    centre, and hold for the part at these conditions only.
    """

    def __init__(self, bench, centre=0.0):
        self.bench = bench
        times, above = bench.differential(centre + CALIBRATION)
        other, below = bench.differential(centre - CALIBRATION)
        below = numpy.interp(times, other, below)
        gain = (above - below) / (2 * CALIBRATION)

        after = numpy.nonzero((times > bench.gap[1]) & (gain >= READ_GAIN))[0]
        if len(after) == 0 or after[0] == 0:
            raise MeasurementError(
                f"the split never grows {READ_GAIN:g} times the input, so no linear read is possible")
        index = after[0]
        share = (READ_GAIN - gain[index - 1]) / (gain[index] - gain[index - 1])
        self.time = times[index - 1] + share * (times[index] - times[index - 1])
        self.gain = READ_GAIN
        middle = 0.5 * (numpy.interp(self.time, times, above) + numpy.interp(self.time, times, below))
        self.offset = centre - middle / self.gain

    def read(self, guess):
        """Offset near guess, read again from the new estimate while far from it."""
        for _ in range(READS):
            times, split = self.bench.differential(guess)
            error = float(numpy.interp(self.time, times, split)) / self.gain
            guess -= error
            if abs(error) < READ_LIMIT:
                return guess
        raise MeasurementError(f"linear read still moved {error * 1e3:.3f} mV after {READS} reads")


# ============================================================================
# Devices on the latch nodes
# ============================================================================

def _value(words, name):
    for word in words:
        if word.lower().startswith(name + "="):
            return float(word.split("=", 1)[1])
    raise MeasurementError(f"device line has no {name}: {' '.join(words[:6])}")


def latch_devices(session):
    """Kit MOS instances with a drain or source on A or B, from the expanded netlist.

    Each is (instance, kind, width, length). The listing splits a parameter
    from its value with spaces, so those are joined first.
    """
    devices = []
    for line in session.command("listing e"):
        text = line.split(":", 1)[-1].strip()
        if not text.lower().startswith("n."):
            continue
        words = " ".join(text.split()).replace("= ", "=").split()
        drain, gate, source = (word.lower() for word in words[1:4])
        if not {drain, source} & NODES:
            continue
        model = words[5].lower()
        kind = "nmos" if "nmos" in model else "pmos" if "pmos" in model else None
        if kind is None:
            continue
        devices.append((words[0], kind, _value(words, "w"), _value(words, "l")))
    if not devices:
        raise MeasurementError("no kit MOS device has a drain or source on A or B")
    return devices


def perturbations(kind, width, length):
    """(parameter, nominal, moved) for one sigma of each mismatch term.

    The width error is added to the current factor, because on devices of
    1 um and wider it acts as one.
    """
    area = width * length * 1e12
    factor = math.hypot(FACTOR_UM[kind] / math.sqrt(area), WIDTH_ERROR / width)
    return [
        ("delvto", 0.0, THRESHOLD_UM[kind] / math.sqrt(area)),
        ("factuo", 1.0, 1.0 + factor),
        ("l", length, length + LENGTH_ERROR),
    ]


def sensitivities(bench, reader, devices):
    """Offset move for one sigma of every term of every device, in volts."""
    moves = []
    for instance, kind, width, length in devices:
        for parameter, nominal, moved in perturbations(kind, width, length):
            bench.session.command(f"alter @{instance}[{parameter}] = {moved!r}")
            try:
                moves.append(reader.read(reader.offset) - reader.offset)
            finally:
                bench.session.command(f"alter @{instance}[{parameter}] = {nominal!r}")
    return numpy.array(moves)


# ============================================================================
# Noise at the metastable point
# ============================================================================

NOISE_DECK = """* entropy bench, decision noise at the metastable point
.include {header}
.include {netlist}
.include {root}/cells/tomet_tile.spice

* ---- clock held high, evaluate ----
VCLK   clkin  0      {{vdd}}

* ---- injection sources, AC on A only ----
VINA   ina    0      0.6 ac 1
VINB   inb    0      0.6

.include {root}/benches/tile_bench.inc
.end
"""


def decision_noise(folder, header, netlist):
    """Integrated noise on A - B at the released latch's balanced point, in volts.

    This is an estimate. ngspice has no periodic noise analysis, so the noise
    added while the common mode falls from the pre-charge level is left out.
    """
    path = os.path.join(folder, "noise_bench.sp")
    with open(path, "w") as handle:
        handle.write(NOISE_DECK.format(header=header, netlist=netlist, root=ROOT))
    with Session(path) as session:
        session.command("op")
        split = float(session.vector("v(a)")[0] - session.vector("v(b)")[0])
        if abs(split) > 1e-3:
            raise MeasurementError(f"operating point is not balanced, A - B = {split * 1e3:.3f} mV")
        session.command("noise v(a,b) vina dec 20 1k 200g")
        return float(session.vector("onoise_total")[0])
