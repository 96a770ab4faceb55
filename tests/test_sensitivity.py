# ============================================================================
# test_sensitivity.py    device groups and their drift on known answers
# ============================================================================

import math

import pytest

from tomet.search import MeasurementError
from tomet.sensitivity import device_role, group_figures, group_rms, nominal_header, term_groups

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

