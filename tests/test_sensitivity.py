# ============================================================================
# test_sensitivity.py    device groups and their drift on known answers
# ============================================================================

import math

import numpy
import pytest

from tomet.search import MeasurementError
from tomet.sensitivity import (READ_CODES, SHARE_CODES, device_role, group_figures, group_rms, latch_devices,
                               correction_scatter, nominal_header, read_share, read_offsets, read_shares,
                               term_groups,
                               trim_devices, trim_moves)

# ---- devices as latch_devices lists them ----
DEVICES = [
    ("n.xtile.xcore.x5.nsg13_lv_nmos",   "nmos", 20e-6, 0.18e-6, ("xtile.xcore.tail", "b", "a")),
    ("n.xtile.xcore.x1.nsg13_lv_pmos",   "pmos", 2e-6,  0.13e-6, ("xtile.xcore.hdr", "a", "b")),
    ("n.xtile.xcore.x18.nsg13_lv_pmos",  "pmos", 3e-6,  0.13e-6, ("a", "xtile.pchb", "xtile.vpc")),
    ("n.xtile.xcore.x4.nsg13_lv_nmos",   "nmos", 14e-6, 0.13e-6, ("b", "xtile.pch", "a")),
    ("n.xtile.xcore.x9.nsg13_lv_nmos",   "nmos", 6e-6,  0.13e-6, ("a", "xtile.eva", "vss")),
    ("n.xtile.xload.xmla.nsg13_lv_nmos", "nmos", 1e-6,  2e-6,    ("a", "a", "xtile.xload.lsa")),
    ("n.xtile.xload.xmca.nsg13_lv_pmos", "pmos", 2e-6,  1e-6,    ("a", "xtile.vbp", "xtile.xload.fa")),
    ("n.xtile.xtrim.xmea.nsg13_lv_nmos", "nmos", 32e-6, 0.13e-6, ("a", "xtile.eva", "xtile.xtrim.xa")),
    ("n.xtile.xout.xina.nsg13_lv_nmos",  "nmos", 1e-6,  0.13e-6, ("xtile.xout.drain_a", "a", "b")),
]
ROLES = ["pulldown", "pmos_pair", "precharge", "equaliser", "footer", "loads", "feeds",
         "trim_switches", "other"]


def test_each_device_takes_the_role_of_its_connections():
    assert [device_role(name, kind, nodes) for name, kind, _, _, nodes in DEVICES] == ROLES


def test_the_pulldown_splits_by_term_and_the_others_do_not():
    names = term_groups(DEVICES)
    assert len(names) == 3 * len(DEVICES)
    assert names[:3] == ["pulldown_threshold", "pulldown_factor", "pulldown_length"]
    assert names[15:18] == ["loads"] * 3
    assert names[18:21] == ["feeds"] * 3


def test_a_group_sums_its_terms_in_quadrature():
    names = ["loads", "loads", "feeds", "loads"]
    rms = group_rms(names, [3e-4, -4e-4, 2e-4, 0.0])
    assert rms == pytest.approx({"loads": 5e-4, "feeds": 2e-4}, rel=1e-12)


def test_drift_is_the_corner_less_the_trim_point():
    names = ["loads", "loads", "feeds"]
    figures = group_figures(names, [1e-4, -2e-4, 3e-4], [1e-4, 1e-4, -1e-4])
    assert figures["move_loads_mv"] == pytest.approx(math.sqrt(0.05), rel=1e-12)
    assert figures["drift_loads_mv"] == pytest.approx(0.3, rel=1e-12)
    # a sum in place of the difference would give 0.2 mV for the feeds
    assert figures["drift_feeds_mv"] == pytest.approx(0.4, rel=1e-12)
    assert "drift_equaliser_mv" not in figures


def test_no_drift_when_the_corner_is_the_trim_point():
    names = ["pulldown_threshold", "loads"]
    figures = group_figures(names, [2e-3, 1e-4], [2e-3, 1e-4])
    assert figures["drift_pulldown_threshold_mv"] == 0.0
    assert figures["move_pulldown_threshold_mv"] == pytest.approx(2.0, rel=1e-12)


@pytest.mark.parametrize("names, moves, corner", [
    (["loads", "feeds"], [1e-4], [1e-4]),
    (["loads"], [1e-4], [1e-4, 2e-4]),
    (["loads"], [float("nan")], [1e-4]),
    (["load"], [1e-4], [1e-4]),
])
def test_a_missing_or_garbled_input_raises(names, moves, corner):
    with pytest.raises(MeasurementError):
        group_figures(names, moves, corner)


HEADER = """* ss_cold sample 3
.lib /kit/cornerMOSlv.lib mos_ss_mismatch
.lib /kit/cornerRES.lib res_wcs_mismatch
.include /kit/sg13g2_bondpad.lib
* mos_ss_mismatch named in a comment stays
.option seed=3
"""


def test_the_nominal_header_drops_only_the_mismatch_sections(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(HEADER)
    lines = open(nominal_header(str(tmp_path), str(header))).read().splitlines()
    assert lines[1] == ".lib /kit/cornerMOSlv.lib mos_ss"
    assert lines[2] == ".lib /kit/cornerRES.lib res_wcs"
    assert lines[3:] == HEADER.splitlines()[3:]


def test_a_nominal_header_is_used_as_it_is(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(HEADER.replace("_mismatch", ""))
    assert nominal_header(str(tmp_path), str(header)) == str(header)


def test_a_missing_header_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        nominal_header(str(tmp_path), str(tmp_path / "absent.spice"))



# ---- trim legs and the devices that scale them ----

def listing_line(number, instance, nodes, model, width, length):
    """One device as ngspice's expanded listing prints it, values split from their names."""
    return (f"{number} : n.xtile.{instance}.n{model} {nodes} xtile.{instance}:{model}_psp "
            f"w=    {width:.15e}     l=    {length:.15e}     nf=    1.000000000000000e+00")


TRIM_LISTING = [
    listing_line(1, "xtrim.xmref", "xtile.xtrim.vg xtile.vbp vdd vdd", "sg13_lv_pmos", 0.15e-6, 3.7e-6),
    listing_line(2, "xtrim.xmdio", "xtile.xtrim.vg xtile.xtrim.vg 0 0", "sg13_lv_nmos", 0.6e-6, 1.5e-6),
    listing_line(3, "xtrim.xmdec", "0 xtile.xtrim.vg 0 0", "sg13_lv_nmos", 10e-6, 10e-6),
    listing_line(4, "xtrim.xmgb0", "xtile.xtrim.vg xtile.xtrim.enb0 xtile.xtrim.gb0 0", "sg13_lv_nmos",
                 0.15e-6, 0.13e-6),
    listing_line(5, "xtrim.xmeb", "b xtile.eva xtile.xtrim.xb 0", "sg13_lv_nmos", 1e-6, 0.13e-6),
    listing_line(6, "xtrim.xmea", "a xtile.eva xtile.xtrim.xa 0", "sg13_lv_nmos", 1e-6, 0.13e-6),
    listing_line(7, "xtrim.xmebp", "b xtile.xtrim.evb xtile.xtrim.xb vdd", "sg13_lv_pmos", 1e-6, 0.13e-6),
    listing_line(8, "xtrim.xmeap", "a xtile.xtrim.evb xtile.xtrim.xa vdd", "sg13_lv_pmos", 1e-6, 0.13e-6),
] + [
    listing_line(10 + bit, f"xtrim.xml{side}{bit}", f"xtile.xtrim.x{side} xtile.xtrim.g{side}{bit} 0 0",
                 "sg13_lv_nmos", 0.15e-6 * (1 << bit), 1.5e-6)
    for side in "ab" for bit in range(6)
] + [
    listing_line(30, "xcore.x5", "xtile.xcore.tail b a 0", "sg13_lv_nmos", 20e-6, 0.18e-6),
    "40 : r.xtile.xbias.xr1.rhigh vdd xtile.xbias.n1 rhigh w=0.5u l=20u",
]


class Listing:
    """Stands in for a session, answering the listing and logging every other command."""

    def __init__(self, lines):
        self.lines = lines
        self.commands = []

    def command(self, line):
        if line == "listing e":
            return list(self.lines)
        self.commands.append(line)
        return []


def test_the_legs_of_side_b_are_found_by_their_gate_lines():
    legs, scaling = trim_devices(Listing(TRIM_LISTING))
    assert [leg[0] for leg in legs] == [f"n.xtile.xtrim.xmlb{bit}.nsg13_lv_nmos" for bit in range(6)]
    assert legs[3][2] == pytest.approx(1.2e-6)
    assert sorted(device[0].split(".")[3] for device in scaling) == ["xmdio", "xmeb", "xmebp", "xmref"]


def test_the_latch_devices_still_take_only_a_and_b():
    names = [device[0].split(".")[3] for device in latch_devices(Listing(TRIM_LISTING))]
    assert names == ["xmeb", "xmea", "xmebp", "xmeap", "x5"]


@pytest.mark.parametrize("dropped", ["xmlb4", "xmdio", "xmebp"])
def test_a_missing_trim_device_raises(dropped):
    lines = [line for line in TRIM_LISTING if f".{dropped}." not in line]
    with pytest.raises(MeasurementError):
        trim_devices(Listing(lines))


class Reader:
    """A linear read that moves by a known amount for each altered parameter."""

    def __init__(self, session, moves):
        self.session = session
        self.moves = moves

    def read(self, guess):
        moved = [command.split("[")[1].split("]")[0] for command in self.session.commands
                 if command.startswith("alter @")]
        # the alter before the read is the move, the one after restores it
        return guess + self.moves[moved[-1]] if len(moved) % 2 else guess


class Bench:
    def __init__(self, session):
        self.session = session
        self.codes = []

    def set_code(self, code):
        self.codes.append(code)

    def alter_device(self, instance, parameter, value):
        self.session.command(f"alter @{instance}[{parameter}] = {value!r}")


def test_each_trim_move_is_one_read_of_one_term_and_the_part_is_restored():
    session = Listing(TRIM_LISTING)
    legs, _ = trim_devices(session)
    bench = Bench(session)
    moves = trim_moves(bench, Reader(session, {"delvto": 2e-4, "factuo": -1e-4}), legs[:2], 2, 1e-3)
    assert moves == pytest.approx([2e-4, -1e-4, 2e-4, -1e-4], rel=1e-9)
    assert bench.codes == [2, 0]
    altered = [command for command in session.commands if command.startswith("alter @")]
    assert len(altered) == 8
    assert altered[1].endswith("= 0.0") and altered[3].endswith("= 1.0")


def test_the_read_share_is_the_read_change_over_the_bisected_one():
    assert read_share(4.0e-3, 5.0e-3) == pytest.approx(0.8, rel=1e-12)
    assert read_share(-4.0e-3, -5.0e-3) == pytest.approx(0.8, rel=1e-12)


@pytest.mark.parametrize("read, bisected", [(4e-3, 0.0), (4e-3, -5e-3), (1e-3, 5e-3), (float("nan"), 5e-3)])
def test_a_read_share_out_of_reason_raises(read, bisected):
    with pytest.raises(MeasurementError):
        read_share(read, bisected)


# ---- small codes from the linear read ----

def transfer_reads(share_b, share_a, step=0.6e-3, start=-0.2e-3, read_start=-0.15e-3):
    """Bisected offsets of a linear transfer and reads that see share_b and share_a of it."""
    offsets, reads = {0: start}, {0: read_start}
    for side, share in ((1, share_b), (-1, share_a)):
        for code in READ_CODES + SHARE_CODES:
            offsets[side * code] = start - side * step * code
            reads[side * code] = read_start - share * side * step * code
    return offsets, reads


def test_each_side_takes_its_own_read_share():
    offsets, reads = transfer_reads(0.95, 0.98)
    assert read_shares(offsets, reads) == pytest.approx({1: 0.95, -1: 0.98}, rel=1e-12)


def test_small_codes_are_read_and_keep_the_bisected_code_0():
    offsets, reads = transfer_reads(0.95, 0.98)
    # a bisected small code 40 uV off is replaced, and a large one is kept
    offsets[2] += 40e-6
    offsets[16] += 10e-6
    refined = read_offsets(offsets, reads, read_shares(offsets, reads))
    assert refined[2] - refined[0] == pytest.approx(-2 * 0.6e-3, rel=2e-3)
    assert refined[-8] - refined[0] == pytest.approx(8 * 0.6e-3, rel=2e-3)
    assert refined[16] == offsets[16]
    assert refined[0] == offsets[0]


def test_a_code_without_a_read_keeps_its_bisection():
    offsets, reads = transfer_reads(0.95, 0.98)
    del reads[4]
    offsets[4] += 40e-6
    assert read_offsets(offsets, reads, read_shares(offsets, reads))[4] == offsets[4]


@pytest.mark.parametrize("code", [16, -32])
def test_no_read_at_a_share_code_raises(code):
    offsets, reads = transfer_reads(0.95, 0.98)
    del reads[code]
    with pytest.raises(MeasurementError):
        read_shares(offsets, reads)


def test_a_read_that_sees_the_wrong_sign_raises():
    offsets, reads = transfer_reads(-0.95, 0.98)
    with pytest.raises(MeasurementError):
        read_shares(offsets, reads)


# ---- correction scatter from the reads ----

def test_the_correction_scatter_takes_the_legs_in_quadrature_and_the_switch_less_its_code_0_move():
    listing = Listing(TRIM_LISTING)
    devices = latch_devices(listing)
    scaling = [device for device in trim_devices(listing)[1] if ".xmdio." in device[0] or ".xmeb." in device[0]]
    assert [device[0].split(".")[3] for device in scaling] == ["xmdio", "xmeb"]
    switch = [device[0] for device in devices].index(scaling[1][0])

    # latch reads at code 0: the switch's threshold moves 0.1 mV at the
    # trim point and 0.3 mV at the corner
    moves = numpy.zeros((2, 3 * len(devices)))
    moves[0, 3 * switch], moves[1, 3 * switch] = 0.1e-3, 0.3e-3
    legs = numpy.zeros((6, 2))
    corner_legs = legs.copy()
    corner_legs[3] = (3e-5, 4e-5)
    point = {"share": 0.5, "legs": legs, "scaling": numpy.array([0.1e-3, 0.0, 0.1e-3, 0.0])}
    corner = {"share": 0.5, "legs": corner_legs, "scaling": numpy.array([0.2e-3, 0.0, 0.5e-3, 0.0])}
    leg_scatter, gains = correction_scatter(devices, scaling, moves, point, corner, (-8e-3, -4e-3))

    assert leg_scatter == pytest.approx([0, 0, 0, 5e-5, 0, 0], abs=1e-15)
    # diode: 0.2 mV / 0.5 / -4 mV less 0.1 mV / 0.5 / -8 mV
    assert gains[0] == pytest.approx(-0.1 + 0.025, rel=1e-9)
    # switch: (0.5 - 0.3) mV / 0.5 / -4 mV less (0.1 - 0.1) mV / 0.5 / -8 mV
    assert gains[2] == pytest.approx(-0.1, rel=1e-9)
    assert gains[1] == gains[3] == 0.0


def test_a_garbled_scaling_read_raises():
    listing = Listing(TRIM_LISTING)
    devices = latch_devices(listing)
    scaling = trim_devices(listing)[1]
    reads = {"share": 0.5, "legs": numpy.zeros((6, 2)), "scaling": numpy.full(8, numpy.nan)}
    with pytest.raises(MeasurementError):
        correction_scatter(devices, scaling, numpy.zeros((2, 3 * len(devices))), reads, reads, (-8e-3, -4e-3))
