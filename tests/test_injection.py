import numpy as np
import pytest

from rhorail import injection, loopgain
from rhorail.loopgain import LoopError

# amplifier of 1 mS into 1 Mohm and 1 pF, divider of 750 and 500 kohm, 50 fF at the amplifier's input
GM, RO, CO, R1, R2, CIN = 1e-3, 1e6, 1e-12, 750e3, 500e3, 50e-15


def probe_runs(frequency):
    """Tv and Ti of the closed loop, solved node by node: a is FB, b is FBIN, o the output."""
    voltage_ratio, current_ratio = [], []
    for f in frequency:
        s = 2j * np.pi * f
        g1 = 1 / R1
        matrix = np.array([[g1 + 1 / R2, 0, -g1, 1],
                           [0, s * CIN, 0, -1],
                           [-g1, GM, 1 / RO + s * CO + g1, 0],
                           [-1, 1, 0, 0]], dtype=complex)
        va, vb, _, _ = np.linalg.solve(matrix, [0, 0, 0, 1])
        voltage_ratio.append(-va / vb)
        _, _, _, into_b = np.linalg.solve(matrix, [1, 0, 0, 0])
        current_ratio.append((1 - into_b) / into_b)
    return np.array(voltage_ratio), np.array(current_ratio)


def broken_loop(frequency):
    """The same loop cut at FBIN and driven there, with FB loaded by the input's 50 fF."""
    s = 2j * np.pi * np.asarray(frequency)
    output_admittance = 1 / RO + s * CO + 1 / (R1 + 1 / (1 / R2 + s * CIN))
    vo = -GM / output_admittance
    return -vo * (1 / (1 / R2 + s * CIN)) / (R1 + 1 / (1 / R2 + s * CIN))


def test_double_injection_gives_the_broken_loop():
    frequency = np.logspace(1, 8, 71)
    voltage_ratio, current_ratio = probe_runs(frequency)
    expected = broken_loop(frequency)
    assert np.allclose(injection.loop_gain(voltage_ratio, current_ratio), expected, rtol=1e-9, atol=0)
    assert not np.allclose(voltage_ratio, expected, rtol=1e-3)


def test_sign_of_the_current_ratio_matters():
    frequency = np.logspace(1, 8, 71)
    voltage_ratio, current_ratio = probe_runs(frequency)
    assert not np.allclose(injection.loop_gain(voltage_ratio, -current_ratio), broken_loop(frequency), rtol=1e-3)


def write(path, frequency, values):
    with open(path, "w") as handle:
        handle.write(" frequency       t               t\n")
        for f, v in zip(frequency, values):
            handle.write(f" {f:.10e} {v.real:.10e} {v.imag:.10e}\n")


def sweep():
    return np.logspace(-2, 10, 1201)


def test_case_margins_match_the_broken_loop(tmp_path):
    frequency = sweep()
    voltage_ratio, current_ratio = probe_runs(frequency)
    write(tmp_path / "voltage_light_0.txt", frequency, voltage_ratio)
    write(tmp_path / "current_light_0.txt", frequency, current_ratio)
    found = loopgain.margins(*injection.read_case(str(tmp_path), "light_0"))
    expected = loopgain.margins(frequency, broken_loop(frequency))
    assert found.pm_deg == pytest.approx(expected.pm_deg, abs=1e-6)
    assert found.gm_db == pytest.approx(expected.gm_db, abs=1e-6)


def test_runs_on_other_frequencies_fail(tmp_path):
    frequency = sweep()
    voltage_ratio, current_ratio = probe_runs(frequency)
    write(tmp_path / "voltage_light_0.txt", frequency, voltage_ratio)
    write(tmp_path / "current_light_0.txt", frequency * 1.01, current_ratio)
    with pytest.raises(LoopError, match="different frequencies"):
        injection.read_case(str(tmp_path), "light_0")


def test_missing_run_fails(tmp_path, capsys):
    frequency = sweep()
    voltage_ratio, _ = probe_runs(frequency)
    write(tmp_path / "voltage_light_0.txt", frequency, voltage_ratio)
    assert injection.main(["injection", str(tmp_path)]) == 1
    assert "current_light_0.txt: no such file" in capsys.readouterr().out
