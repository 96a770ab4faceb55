# ============================================================================
# test_plots.py    datasheet plot inputs
# ============================================================================

import pytest

from tomet.plots import PlotError, read_transfer, read_values, read_wave, row


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def test_values_by_row_and_corner(tmp_path):
    write(tmp_path / "values.csv",
          'row,where,value,unit,netlist\n'
          'residual,ss_cold sample 1,0.5,mV,schematic\n'
          'residual,ss_cold sample 2,1.5,mV,schematic\n'
          'offset_sigma,"tt, sigma of 40 samples",2.9,mV,schematic\n')
    values = read_values(str(tmp_path))
    assert row(values, "residual", "ss_cold") == [0.5, 1.5]
    assert row(values, "offset_sigma", "tt") == [2.9]
    with pytest.raises(PlotError):
        row(values, "residual", "tt")


def test_missing_values_fail(tmp_path):
    with pytest.raises(PlotError):
        read_values(str(tmp_path))


def test_transfer_sorted_by_code(tmp_path):
    write(tmp_path / "trim_dac" / "tt" / "command.log",
          "note: code  +1 offset   -0.475 mV\n"
          "note: code  -1 offset   +0.525 mV\n"
          "note: code  +0 offset   +0.047 mV\n"
          "step_mv = 0.93\n")
    assert read_transfer(str(tmp_path), "tt") == [(-1, 0.525), (0, 0.047), (1, -0.475)]


def test_short_transfer_fails(tmp_path):
    write(tmp_path / "trim_dac" / "tt" / "command.log", "note: code  +1 offset   -0.475 mV\n")
    with pytest.raises(PlotError):
        read_transfer(str(tmp_path), "tt")


def test_garbled_wave_fails(tmp_path):
    write(tmp_path / "resolve" / "tt" / "decision_wave.txt", "0 1 0 2 0 3\n")
    with pytest.raises(PlotError):
        read_wave(str(tmp_path))
