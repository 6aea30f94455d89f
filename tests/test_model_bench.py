import importlib.util
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("model_bench", ROOT / "bench" / "model.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


@pytest.mark.parametrize("text, value", [("10k", 1e4), ("0.45u", 0.45e-6), ("2meg", 2e6), ("5e3", 5e3),
                                         ("1t", 1e12), ("2.651e-17", 2.651e-17), ("30m", 30e-3)])
def test_spice_number(text, value):
    assert bench.spice_number(text, "test") == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "u", "ten", "1..2"])
def test_spice_number_refuses_garbage(text):
    with pytest.raises(bench.BenchError, match="not a number"):
        bench.spice_number(text, "test")


RAW = """Title: test
Date: today
Plotname: AC Analysis
Flags: complex
No. Variables: 3
No. Points: 1
Variables:
\t0\tfrequency\tfrequency
\t1\tv(e0t0)\tvoltage
\t2\ti(v0t0)\tcurrent
Values:
 0\t1.000000000000000e+05,0.000000000000000e+00
\t1.000000000000000e+00,0.000000000000000e+00
\t-2.500000000000000e-06,3.000000000000000e-07
"""


def test_read_raw(tmp_path):
    path = tmp_path / "drive0.raw"
    path.write_text(RAW)
    currents = bench.read_raw(path)
    assert currents["i(v0t0)"] == complex(-2.5e-6, 3e-7)
    assert currents["v(e0t0)"] == 1


def test_read_raw_refuses_a_short_file(tmp_path):
    path = tmp_path / "drive0.raw"
    path.write_text(RAW.rsplit("\n", 2)[0] + "\n")
    with pytest.raises(bench.BenchError, match="unexpected layout"):
        bench.read_raw(path)


def test_read_raw_missing(tmp_path):
    with pytest.raises(bench.BenchError, match="no such file"):
        bench.read_raw(tmp_path / "drive3.raw")


KIT = """.subckt rppd 1 2 bn
.param w=0.5e-6 l=0.5e-6
+weff=w+0.006e-6
NR1 1 bn 2 dt res_rppd L=leff W=weff m=m
.ends rppd

.model res_rppd r3_cmc
+rsh=rsh_rppd
+smm_rsh=1.5 ; relative standard deviation for rsh [%]
+smm_w=0.01  ; absolute standard deviation for w [um]
+smm_l=0.01
"""


def test_resistor_mismatch_card(tmp_path):
    (tmp_path / "resistors_mod_mismatch.lib").write_text(KIT)
    card = bench.resistor_mismatch(tmp_path, "rppd")
    assert card == {"smm_rsh": 1.5, "smm_w": 0.01, "smm_l": 0.01, "weff": pytest.approx(0.006e-6)}

    # 0.5 um by 454 um: 1.5 %um over the root of the area, and 0.01 um^1.5 over the root of the length
    part = bench.Part("XRSL", ("ssl", "vss", "vss"), "rppd", "w=0.5u l=454u", "core")
    record = {"g": [[1e-5, -1e-5, 0], [-1e-5, 1e-5, 0], [0, 0, 0]]}
    sigma = bench.sigma(part, record, {"ssl": 0.15, "vss": 0.0}, {"rppd": card})
    relative = math.sqrt(0.015 ** 2 / (0.506 * 454) + (0.01 / math.sqrt(454) / 0.506) ** 2
                         + (0.01 / math.sqrt(0.506) / 454) ** 2)
    assert sigma == pytest.approx(1.5e-6 * relative, rel=1e-9)


def test_resistor_mismatch_without_card(tmp_path):
    (tmp_path / "resistors_mod_mismatch.lib").write_text(KIT.replace("r3_cmc", "r2_cmc"))
    with pytest.raises(bench.BenchError, match="no r3_cmc model card for rppd"):
        bench.resistor_mismatch(tmp_path, "rppd")


def test_transistor_mismatch():
    part = bench.Part("XPF", ("fl", "fbin", "tail", "tail"), "sg13_lv_pmos", "w=8u l=2u ng=2", "core")
    record = {"g": [[1e-6, 20e-6, -21e-6, 0]] + [[0] * 4] * 3, "current": 1e-6}
    sets = {"sg13_lv_pmos": [0.0022, 0.0033, 4e-9, 2e-9]}
    sigma = bench.sigma(part, record, {}, sets)
    threshold = 20e-6 * 0.0022 / 4
    factor = 1e-6 * math.sqrt(0.0033 ** 2 / 16 + (4e-9 / 8e-6) ** 2 + (2e-9 / 2e-6) ** 2)
    assert sigma == pytest.approx(math.hypot(threshold, factor), rel=1e-9)
