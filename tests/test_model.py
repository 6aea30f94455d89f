import cmath
import json
import math
from types import SimpleNamespace

import pytest

from rhorail import model

RESISTANCE = 120e3
CAPACITANCE = 3.3e-12
TRANSCONDUCTANCE = 45e-6
KELVIN = 300.0


def element(name, terminals, g=None, c=None, white=0.0, sigma=0.0):
    size = len(terminals)
    record = {
        "g": g if g is not None else [[0.0] * size for _ in range(size)],
        "c": c if c is not None else [[0.0] * size for _ in range(size)],
        "white": white, "flicker": 0.0, "exponent": 1.0, "sigma": sigma,
    }
    return model.Element(name, terminals, record, name)


def two_terminal(value):
    return [[value, -value], [-value, value]]


def transconductor(name, drain, gate, gm):
    # drain current gm * (v(gate) - v(source)), the source on ground
    g = [[0.0, gm, -gm, 0.0], [0.0] * 4, [0.0, -gm, gm, 0.0], [0.0] * 4]
    return element(name, (drain, gate, "vss", "vss"), g=g)


def toy(elements):
    return SimpleNamespace(name="toy", elements=elements, wiring=[], shunt=0.0, levels={}, rail=1.0)


def rc_node(gate, sigma=0.0):
    """One RC node on vout driven by a transconductor from gate."""
    return toy([
        transconductor("XG", "vout", gate, TRANSCONDUCTANCE),
        element("XR", ("vout", "vss"), g=two_terminal(1 / RESISTANCE),
                white=4 * model.BOLTZMANN * KELVIN / RESISTANCE, sigma=sigma),
        element("XC", ("vout", "vss"), c=two_terminal(CAPACITANCE)),
    ])


def expected(frequency):
    return -TRANSCONDUCTANCE * RESISTANCE / (1 + 2j * math.pi * frequency * RESISTANCE * CAPACITANCE)


@pytest.mark.parametrize("frequency", [1e3, 4e5, 1e7])
def test_rail_response_of_rc_node(frequency):
    network = model.Network(rc_node("vrect"))
    value = network.response(frequency, "rail")[network.index["vout"]]
    assert cmath.isclose(value, expected(frequency), rel_tol=1e-9)


def test_rejection_of_rc_node():
    frequencies = [1e3, 4e5, 1e7]
    got = model.rejection_db(rc_node("vrect"), frequencies)
    for value, frequency in zip(got, frequencies):
        assert value == pytest.approx(-20 * math.log10(abs(expected(frequency))), abs=1e-9)


def test_loop_gain_sign():
    # an inverting stage from fbin to fb is negative feedback, so T is positive at dc
    case = toy([
        transconductor("XG", "fb", "fbin", TRANSCONDUCTANCE),
        element("XR", ("fb", "vss"), g=two_terminal(1 / RESISTANCE)),
        element("XL", ("vout", "vss"), g=two_terminal(1e-3)),
    ])
    value = model.loop_gain(case, [0.0])[0]
    assert value.real == pytest.approx(TRANSCONDUCTANCE * RESISTANCE, rel=1e-9)
    assert abs(value.imag) < 1e-12


def test_noise_of_rc_node():
    frequencies = [1e3, 4e5, 1e7]
    got = model.noise_density(rc_node("vrect"), frequencies)
    for value, frequency in zip(got, frequencies):
        pole = abs(1 + 2j * math.pi * frequency * RESISTANCE * CAPACITANCE)
        assert value == pytest.approx(math.sqrt(4 * model.BOLTZMANN * KELVIN * RESISTANCE) / pole, rel=1e-9)


def test_noise_rms_of_flat_density():
    frequencies = [1e3, 1e4, 1e5]
    assert model.noise_rms(frequencies, [2e-6, 2e-6, 2e-6]) == pytest.approx(2e-6 * math.sqrt(99e3), rel=1e-12)


def test_mismatch_and_output_impedance_of_rc_node():
    case = rc_node("vrect", sigma=3e-9)
    assert model.mismatch_sigma(case) == pytest.approx(3e-9 * RESISTANCE, rel=1e-9)
    assert model.output_impedance(case) == pytest.approx(-RESISTANCE, rel=1e-9)


def test_flicker_noise_follows_exponent():
    part = model.Element("XM", ("a", "b"), {
        "g": two_terminal(0.0), "c": two_terminal(0.0),
        "white": 1e-24, "flicker": 1e-18, "exponent": 0.9, "sigma": 0.0}, "XM")
    assert part.noise(1e4) == pytest.approx(1e-24 + 1e-18 / 1e4 ** 0.9, rel=1e-12)


# parameter file

def full_file(path, change=None):
    elements = {}
    for name, terminals in model.circuit():
        size = len(terminals)
        elements[name] = {"g": [[0.0] * size for _ in range(size)], "c": [[0.0] * size for _ in range(size)],
                          "white": 0.0, "flicker": 0.0, "exponent": 1.0, "sigma": 0.0, "current": 0.0}
    levels = {node: 0.5 for node in ("vout", "gate", "dl", "vref", "fb") + model.LOGIC}
    case = {"levels": levels, "rail": 1.8, "shunt": 1e-12, "elements": elements, "wiring": [["gate", "vout", 1e-15]]}
    record = {"corner": "tt", "cases": {"heavy_0": case}}
    if change:
        change(record)
    path.write_text(json.dumps(record))
    return path


def test_full_file_loads(tmp_path):
    cases = model.load(full_file(tmp_path / "parameters.json"))
    assert list(cases) == ["heavy_0"]
    assert len(cases["heavy_0"].elements) == len(model.circuit())


def test_missing_file_is_named(tmp_path):
    path = tmp_path / "absent.json"
    with pytest.raises(model.ModelError, match="absent.json"):
        model.load(path)


def test_garbled_file_is_named(tmp_path):
    path = tmp_path / "garbled.json"
    path.write_text('{"cases": {"heavy_0": ')
    with pytest.raises(model.ModelError, match="garbled.json"):
        model.load(path)


def test_parameter_that_is_not_a_number(tmp_path):
    def spoil(record):
        record["cases"]["heavy_0"]["elements"]["XPP"]["g"][0][1] = "fast"
    path = full_file(tmp_path / "parameters.json", spoil)
    with pytest.raises(model.ModelError, match=r"parameters.json.*XPP: g.*'fast'"):
        model.load(path)


def test_missing_element_is_named(tmp_path):
    def spoil(record):
        del record["cases"]["heavy_0"]["elements"]["XNCR"]
    with pytest.raises(model.ModelError, match="no XNCR"):
        model.load(full_file(tmp_path / "parameters.json", spoil))


def test_missing_level_is_named(tmp_path):
    def spoil(record):
        del record["cases"]["heavy_0"]["levels"]["gate"]
    with pytest.raises(model.ModelError, match="no level of gate"):
        model.load(full_file(tmp_path / "parameters.json", spoil))


def test_infinite_value_is_refused(tmp_path):
    def spoil(record):
        record["cases"]["heavy_0"]["rail"] = float("inf")
    with pytest.raises(model.ModelError, match="rail"):
        model.load(full_file(tmp_path / "parameters.json", spoil))
