# ============================================================================
# sensitivity.py    offset sensitivities to device mismatch, one part
# ============================================================================

import math
import os
import re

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

# ---- operating point at the metastable point ----
BALANCE_LIMIT  = 1e-3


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


def mos_devices(session):
    """Every kit MOS instance of the expanded netlist.

    Each is (instance, kind, width, length, nodes), nodes being drain, gate
    and source. The listing splits a parameter from its value with spaces,
    so those are joined first.
    """
    devices = []
    for line in session.command("listing e"):
        text = line.split(":", 1)[-1].strip()
        if not text.lower().startswith("n."):
            continue
        words = " ".join(text.split()).replace("= ", "=").split()
        model = words[5].lower()
        kind = "nmos" if "nmos" in model else "pmos" if "pmos" in model else None
        if kind is None:
            continue
        devices.append((words[0], kind, _value(words, "w"), _value(words, "l"),
                        tuple(word.lower() for word in words[1:4])))
    return devices


def latch_devices(session):
    """Kit MOS instances with a drain or source on A or B."""
    devices = [device for device in mos_devices(session) if {device[4][0], device[4][2]} & NODES]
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


def sensitivities(bench, reader, devices, base=None, terms=None):
    """Offset move for one sigma of every term of every device, in volts.

    base is the read of the unmoved part at the present code, the reader's
    own offset at code 0 when omitted, and terms keeps the first terms only.
    """
    base = reader.offset if base is None else base
    moves = []
    for instance, kind, width, length, _ in devices:
        for parameter, nominal, moved in perturbations(kind, width, length)[:terms]:
            bench.alter_device(instance, parameter, moved)
            try:
                moves.append(reader.read(base) - base)
            finally:
                bench.alter_device(instance, parameter, nominal)
    return numpy.array(moves)


# ============================================================================
# Trim legs and the devices that scale them
# ============================================================================

TRIM_TERMS  = ("threshold", "factor")
LEG_GATE    = re.compile(r"^g([ab])(\d)$")
SIDES       = {"b": 1, "a": -1}
SHARE_CODES = (16, 32)
READ_CODES  = (1, 2, 4, 8)


def _local(node):
    return node.split(".")[-1]


def trim_devices(session):
    """Legs of side B by bit, and the devices that scale every leg of a side.

    The legs are found by their gate lines (GB0 to GB5). The scaling devices
    are the leg gate diode, its flat source from VBP and the two evaluate
    switches of side B, which carry the legs' current once a code is set.
    Side A mirrors side B in the trim cell, so it is not read.
    """
    legs, scaling = {}, []
    for device in mos_devices(session):
        instance, kind, _, _, nodes = device
        if _block(instance) != "xtrim":
            continue
        drain, gate, source = (_local(node) for node in nodes)
        match = LEG_GATE.match(gate)
        if match and drain == "x" + match.group(1) and SIDES[match.group(1)] == 1:
            legs[int(match.group(2))] = device
        elif drain == gate == "vg" or (drain == "vg" and gate == "vbp"):
            scaling.append(device)
        elif {drain, source} == {"b", "xb"}:
            scaling.append(device)
    missing = [bit for bit in range(6) if bit not in legs]
    if missing:
        raise MeasurementError(f"no trim leg found for bits {missing} of side B")
    if len(scaling) != 4:
        raise MeasurementError(f"{len(scaling)} devices found for the leg diode, its source and the "
                               "side B switches, where 4 were expected")
    return [legs[bit] for bit in range(6)], scaling


def trim_moves(bench, reader, devices, code, base):
    """Offset move at one trim code for one sigma of each device's threshold and factor.

    base is the linear read of the unmoved part at that code, so each
    move costs one transient. The moves are as read, not yet scaled by the
    read share.
    """
    bench.set_code(code)
    moves = sensitivities(bench, reader, devices, base, len(TRIM_TERMS))
    bench.set_code(0)
    return moves


def read_share(read_change, bisected_change):
    """Share of a leg current change that the linear read sees.

    The legs' current acts through the whole decision, and a read taken
    while the split is still small sees only part of it. The share is the
    read change of a code over its bisected change, on the same part at
    the same conditions.
    """
    if not bisected_change or not math.isfinite(read_change / bisected_change):
        raise MeasurementError(f"no read share from a bisected change of {bisected_change!r}")
    share = read_change / bisected_change
    if not 0.3 < share < 1.5:
        raise MeasurementError(f"linear read sees {share:.3f} of the code's change")
    return share


def correction_scatter(devices, scaling, moves, point, corner, changes):
    """Leg scatter of each bit and the gain of each scaling term, corner less trim point.

    A bit's scatter is the root sum of squares of its legs' moves from the
    trim point to the corner. A scaling device's move over the change of
    the code it was read at is a gain. The evaluate switches were read at
    code 0 with the latch (moves, one row of terms a condition), so their
    gain is what the code adds to that move. What the code adds is carried
    by the legs' current, so it takes the read share.
    """
    leg_scatter = numpy.sqrt(numpy.sum((corner["legs"] - point["legs"]) ** 2, axis=1))

    names = [device[0] for device in devices]
    count = len(TRIM_TERMS)
    zero = numpy.zeros((2, count * len(scaling)))
    for index, (instance, *_) in enumerate(scaling):
        if instance in names:
            start = len(TERMS) * names.index(instance)
            for row in (0, 1):
                zero[row, count * index:count * (index + 1)] = moves[row][start:start + count]

    gains = [(reads["scaling"] - zero[row]) / reads["share"] / change
             for row, (reads, change) in enumerate(((point, changes[0]), (corner, changes[1])))]
    if not all(numpy.all(numpy.isfinite(gain)) for gain in gains):
        raise MeasurementError("a scaling device's gain is not finite")
    return leg_scatter, gains[1] - gains[0]


def read_shares(offsets, reads):
    """Share of each side's bisected change that the linear read sees, from bits 4 and 5.

    Those bits move the offset by 7 to 20 mV, so the bisection's 0.05 mV
    sets the share to a few parts in a thousand.
    """
    shares = {}
    for side in (1, -1):
        codes = [side * code for code in SHARE_CODES]
        missing = [code for code in codes if code not in reads]
        if missing:
            raise MeasurementError(f"no linear read at codes {missing}, so no read share")
        shares[side] = read_share(sum(reads[code] - reads[0] for code in codes),
                                     sum(offsets[code] - offsets[0] for code in codes))
    return shares


def read_offsets(offsets, reads, shares, codes=READ_CODES):
    """Offsets of the given code magnitudes from their reads, scaled by the side's share.

    A bisected change of under 4 mV carries its 0.05 mV resolution twice,
    which at the corner is as large as the trim gain's move on the first
    bits. The reads are continuous, so the small codes take them instead.
    """
    refined = dict(offsets)
    for code, read in reads.items():
        if code and abs(code) in codes:
            refined[code] = offsets[0] + (read - reads[0]) / shares[1 if code > 0 else -1]
    return refined


# ============================================================================
# Device groups
# ============================================================================

TERMS  = ("threshold", "factor", "length")
GROUPS = ("pulldown_threshold", "pulldown_factor", "pulldown_length", "pmos_pair", "footer",
          "header", "precharge", "equaliser", "loads", "feeds", "trim_switches", "other")


def _block(instance):
    """Subcircuit of the tile that holds the instance, such as xcore."""
    parts = instance.lower().split(".")
    if "xtile" in parts and parts.index("xtile") + 1 < len(parts) - 1:
        return parts[parts.index("xtile") + 1]
    return ""


def device_role(instance, kind, nodes):
    """Group of one device by its block and its connections.

    Roles follow connections rather than instance names, because the
    extracted core names its devices X0, X1 and so on.
    """
    drain, gate, source = (node.split(".")[-1] for node in nodes)
    block = _block(instance)
    on_nodes = {drain, source} & NODES
    if block == "xcore":
        if {drain, source} <= NODES:
            return "equaliser"
        if gate in NODES:
            return "pulldown" if kind == "nmos" else "pmos_pair"
        if gate == "eva":
            return "footer"
        if gate == "hdrb":
            return "header"
        if gate in ("pch", "pchb") or "vpc" in (drain, source):
            return "precharge"
    elif block == "xload" and on_nodes:
        return "loads" if kind == "nmos" else "feeds"
    elif block == "xtrim" and gate in ("eva", "evb"):
        return "trim_switches"
    return "other"


def term_groups(devices):
    """Group name of every term, in the order that sensitivities returns them."""
    names = []
    for instance, kind, _, _, nodes in devices:
        role = device_role(instance, kind, nodes)
        for term in TERMS:
            names.append(f"{role}_{term}" if role == "pulldown" else role)
    return names


def group_rms(names, values):
    """Root sum of squares of the terms of each group, for groups that are present."""
    values = numpy.asarray(values, dtype=float)
    if len(names) != len(values):
        raise MeasurementError(f"{len(values)} terms for {len(names)} group names")
    if not numpy.all(numpy.isfinite(values)):
        raise MeasurementError("a sensitivity term is not finite")
    unknown = set(names) - set(GROUPS)
    if unknown:
        raise MeasurementError(f"unknown device groups {sorted(unknown)}")
    totals = {}
    for name, value in zip(names, values):
        totals[name] = totals.get(name, 0.0) + value ** 2
    return {name: totals[name] ** 0.5 for name in GROUPS if name in totals}


def group_figures(names, moves, corner_moves):
    """Trim-point move and drift to the corner of each group, rms, in mV."""
    moves = numpy.asarray(moves, dtype=float)
    corner_moves = numpy.asarray(corner_moves, dtype=float)
    if moves.shape != corner_moves.shape:
        raise MeasurementError(f"{len(corner_moves)} terms at the corner for {len(moves)} at the trim point")
    figures = {}
    for group, value in group_rms(names, moves).items():
        figures[f"move_{group}_mv"] = value * 1e3
    for group, value in group_rms(names, corner_moves - moves).items():
        figures[f"drift_{group}_mv"] = value * 1e3
    return figures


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
    return balanced_noise(folder, header, netlist)[0]


def balanced_noise(folder, header, netlist):
    """Decision noise and the operating point's split A - B at code 0."""
    path = os.path.join(folder, "noise_bench.sp")
    with open(path, "w") as handle:
        handle.write(NOISE_DECK.format(header=header, netlist=netlist, root=ROOT))
    with Session(path) as session:
        session.command("op")
        split = float(session.vector("v(a)")[0] - session.vector("v(b)")[0])
        if abs(split) > BALANCE_LIMIT:
            raise MeasurementError(f"operating point is not balanced, A - B = {split * 1e3:.3f} mV")
        session.command("noise v(a,b) vina dec 20 1k 200g")
        return float(session.vector("onoise_total")[0]), split


def nominal_header(folder, header):
    """A copy of the run's header with the kit's nominal corner sections.

    The mismatch sections of the corner libraries end in _mismatch, and the
    nominal sections of the same corner carry the same name without it.
    """
    with open(header) as handle:
        lines = handle.read().splitlines()
    changed = [line.replace("_mismatch", "") if line.lower().startswith(".lib") else line
               for line in lines]
    if changed == lines:
        return header
    path = os.path.join(folder, "nominal_header.spice")
    with open(path, "w") as handle:
        handle.write("\n".join(changed) + "\n")
    return path
