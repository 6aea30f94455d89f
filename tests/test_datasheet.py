import pytest
from PIL import Image

from rhorail import datasheet
from rhorail.datasheet import DatasheetError


def write_log(folder, bench, name, text):
    path = folder / bench / "spec" / bench / "tt" / name
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def loadreg_log(steps=3, last_range=True):
    lines = []
    for name in ("light", "heavy"):
        for step in range(steps):
            lines += [f"load_{name}_ua_{step} = {step * 10}", f"vout_{name}_v_{step} = {1 - step * 1e-5}"]
        if name == "light" or last_range:
            lines.append(f"regulation_{name}_mv = {(steps - 1) * 1e-2}")
    return "\n".join(lines) + "\n"


def test_log_figures_and_numbers(tmp_path):
    path = write_log(tmp_path, "rect", "command.log", "pass 1: preset 1.4 V\nvrect_40u = 2.81675\nnote = text\n")
    found = datasheet.read_log(path)
    assert datasheet.number(found, "vrect_40u", path) == pytest.approx(2.81675)
    with pytest.raises(DatasheetError, match="note is not a number"):
        datasheet.number(found, "note", path)
    with pytest.raises(DatasheetError, match="no vrect_5u"):
        datasheet.number(found, "vrect_5u", path)


def test_log_with_an_error_line_is_refused(tmp_path):
    path = write_log(tmp_path, "loadreg", "run.log", "vout_light_v_0 = 1\nerror: light step 1 is out of regulation\n")
    with pytest.raises(DatasheetError, match="run.log:2: error: light step 1"):
        datasheet.read_log(path)


def test_non_finite_figure_is_refused(tmp_path):
    path = write_log(tmp_path, "rect", "command.log", "vrect_40u = nan\n")
    with pytest.raises(DatasheetError, match="not finite"):
        datasheet.number(datasheet.read_log(path), "vrect_40u", path)


def test_load_curve_reads_every_step(tmp_path):
    write_log(tmp_path, "loadreg", "run.log", loadreg_log())
    plot, text = datasheet.load(tmp_path)
    light = plot.axes[0].lines[0]
    assert list(light.get_xdata()) == [0, 10, 20]
    assert light.get_ydata()[2] == pytest.approx(999.98)
    assert "make datasheet" in text and "extracted core" in text


def test_cut_load_log_is_refused(tmp_path):
    write_log(tmp_path, "loadreg", "run.log", loadreg_log(last_range=False))
    with pytest.raises(DatasheetError, match="no regulation_heavy_mv"):
        datasheet.load(tmp_path)


def test_nothing_is_written_when_a_curve_is_missing(tmp_path, capsys):
    doc = tmp_path / "doc"
    doc.mkdir()
    write_log(tmp_path / "runs", "loadreg", "run.log", loadreg_log())
    assert datasheet.main(["datasheet", str(tmp_path / "runs"), str(doc)]) == 1
    assert list(doc.iterdir()) == []
    assert "error: datasheet_rail.png" in capsys.readouterr().out


def test_picture_says_how_it_was_made(tmp_path):
    write_log(tmp_path, "loadreg", "run.log", loadreg_log())
    plot, text = datasheet.load(tmp_path)
    path = tmp_path / "load.png"
    assert datasheet.save(plot, path, text) == (800, 500)
    assert Image.open(path).text["Comment"] == text


def test_no_runs_folder(tmp_path):
    with pytest.raises(DatasheetError, match="no run folder of bench model"):
        datasheet.rejection(tmp_path)
