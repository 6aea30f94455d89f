import math

import pytest

from rhorail import rectrail
from rhorail.rectrail import RailError


def test_rail_between_presets():
    # slope falls 40 mV/us per 100 mV, zero at 1.5 V
    assert rectrail.zero_slope(1.4, 40e3, 1.6, -40e3) == pytest.approx(1.5, abs=1e-12)


def test_rail_below_both_presets():
    # a weak rectifier loses charge from both presets; the line is extrapolated
    assert rectrail.zero_slope(1.4, -20e3, 1.6, -60e3) == pytest.approx(1.3, abs=1e-12)


def test_rail_above_both_presets():
    assert rectrail.zero_slope(1.4, 60e3, 1.6, 20e3) == pytest.approx(1.7, abs=1e-12)


def test_presets_swapped_fail():
    with pytest.raises(RailError, match="not above"):
        rectrail.zero_slope(1.6, -40e3, 1.4, 40e3)


def test_slope_rising_with_voltage_fails():
    with pytest.raises(RailError, match="does not fall"):
        rectrail.zero_slope(1.4, -40e3, 1.6, 40e3)


@pytest.mark.parametrize("value", [math.nan, math.inf])
def test_non_finite_fails(value):
    with pytest.raises(RailError, match="non-finite"):
        rectrail.zero_slope(1.4, value, 1.6, -40e3)


def log(tmp_path, text):
    path = tmp_path / "run.log"
    path.write_text(text)
    return tmp_path


def test_command_reads_run_log(tmp_path, capsys):
    folder = log(tmp_path, "Circuit: rect\nmean_lo_v = 1.45\nslope_lo_vps = 3.0e4\n"
                           "mean_hi_v = 1.62\nslope_hi_vps = -5.5e4\n")
    assert rectrail.main(["rectrail", str(folder)]) == 0
    out = capsys.readouterr().out
    assert "vrect_40u = 1.51000" in out


def test_command_missing_figure_fails(tmp_path, capsys):
    folder = log(tmp_path, "mean_lo_v = 1.45\nslope_lo_vps = 3.0e4\nmean_hi_v = 1.62\n")
    assert rectrail.main(["rectrail", str(folder)]) == 1
    out = capsys.readouterr().out
    assert "slope_hi_vps" in out and "vrect_40u" not in out


def test_command_garbled_figure_fails(tmp_path, capsys):
    folder = log(tmp_path, "mean_lo_v = 1.45\nslope_lo_vps = 3.0e4\n"
                           "mean_hi_v = 1.62\nslope_hi_vps = 5,5e4\n")
    assert rectrail.main(["rectrail", str(folder)]) == 1
    assert "vrect_40u" not in capsys.readouterr().out


def test_command_missing_log_fails(tmp_path, capsys):
    assert rectrail.main(["rectrail", str(tmp_path)]) == 1
    assert "run.log" in capsys.readouterr().out


def test_command_notes_an_extrapolated_rail(tmp_path, capsys):
    folder = log(tmp_path, "mean_lo_v = 1.45\nslope_lo_vps = 3.4e4\n"
                           "mean_hi_v = 1.65\nslope_hi_vps = 3.3e4\n")
    assert rectrail.main(["rectrail", str(folder)]) == 0
    out = capsys.readouterr().out
    assert "vrect_40u = 8.25000" in out
    assert "above both presets" in out
