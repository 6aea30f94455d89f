import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("model_record", ROOT / "bench" / "model_record.py")
record = importlib.util.module_from_spec(spec)
spec.loader.exec_module(record)

RECORDED = "checked by make model-check\nfigure tt rejection_100k_db_heavy_0 = 33.570\n" \
           "figure tt rejection_100k_db_heavy_max = 34.030\n"


def command_log(tmp_path, first, second):
    path = tmp_path / "command.log"
    path.write_text(f"pass 1\nrejection_100k_db_heavy_0 = {first}\nrejection_100k_db_heavy_max = {second}\n")
    return path


def test_check_passes_as_recorded(tmp_path, capsys):
    (tmp_path / "model.txt").write_text(RECORDED)
    assert record.check(command_log(tmp_path, 33.62, 34.03), tmp_path / "model.txt") == 0
    assert "as recorded" in capsys.readouterr().out


@pytest.mark.parametrize("first, second", [(33.37, 34.03), (33.57, 34.24)])
def test_check_fails_when_either_moves(tmp_path, capsys, first, second):
    (tmp_path / "model.txt").write_text(RECORDED)
    assert record.check(command_log(tmp_path, first, second), tmp_path / "model.txt") == 1
    assert "model rejection moved" in capsys.readouterr().out


def test_check_needs_the_recorded_figure(tmp_path):
    (tmp_path / "model.txt").write_text(RECORDED.splitlines()[0] + "\n")
    with pytest.raises(record.RecordError, match="no recorded rejection_100k_db_heavy_0"):
        record.check(command_log(tmp_path, 33.57, 34.03), tmp_path / "model.txt")


def test_check_refuses_a_garbled_log(tmp_path):
    (tmp_path / "model.txt").write_text(RECORDED)
    path = tmp_path / "command.log"
    path.write_text("rejection_100k_db_heavy_0 = nan\nrejection_100k_db_heavy_max = 34.03\n")
    with pytest.raises(record.RecordError, match="not finite"):
        record.check(path, tmp_path / "model.txt")


def test_ldo_dc_bands(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n"
                    "vout_light_min,\"tt vdd=1.4, 3sigma of 30 samples\",0.9865,V,schematic\n"
                    "vout_light_min,\"tt vdd=1.4, 3sigma of 30 samples\",1.0153,V,schematic\n"
                    "vout_light_max,\"tt vdd=1.4, 3sigma of 30 samples\",1.0150,V,schematic\n"
                    "vout_heavy_min,\"tt vdd=3.0, 3sigma of 30 samples\",0.9862,V,schematic\n"
                    "vout_heavy_min,\"fast vdd=3.0, 3sigma of 30 samples\",0.9000,V,schematic\n")
    bands = record.ldo_dc_bands(path)
    assert bands == {("light", 1.4): (0.9865, 1.0153), ("heavy", 3.0): (0.9862, 0.9862)}


def test_ldo_dc_bands_without_rows(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\niq_light,tt,3.8,uA,schematic\n")
    with pytest.raises(record.RecordError, match="no tt 3 sigma rows"):
        record.ldo_dc_bands(path)
