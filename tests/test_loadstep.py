import math

import numpy as np
import pytest

from rhorail import loadstep
from rhorail.loadstep import StepError, read_wave, step_response

STEP = loadstep.STEP_S


def ringing(frequency, tau, amplitude=0.01, final=0.999, start=1.0):
    time = np.linspace(STEP - 5e-6, STEP + 20e-6, 50001)
    after = time - STEP
    voltage = np.where(
        after < 0,
        start,
        final - amplitude * np.exp(-np.clip(after, 0, None) / tau) * np.cos(2 * math.pi * frequency * after),
    )
    return time, voltage


def write(path, time, voltage):
    with open(path, "w") as handle:
        handle.write("time vout\n")
        for row in zip(time, voltage):
            handle.write(f"{row[0]:.9e} {row[1]:.9e}\n")


def test_damped_ring_gives_first_peak_share():
    time, voltage = ringing(2e6, 0.5e-6)
    dip, overshoot = step_response(time, voltage)
    assert dip == pytest.approx(0.011, rel=1e-3)
    omega = 2 * math.pi * 2e6
    peak_time = (math.pi - math.atan(1 / (omega * 0.5e-6))) / omega
    expected = -0.01 * math.exp(-peak_time / 0.5e-6) * math.cos(omega * peak_time) / 0.011 * 100
    assert overshoot == pytest.approx(expected, rel=0.01)


def test_overdamped_recovery_has_no_overshoot():
    time = np.linspace(STEP - 5e-6, STEP + 20e-6, 20001)
    voltage = np.where(time < STEP, 1.0, 0.999 - 0.01 * np.exp(-np.clip(time - STEP, 0, None) / 1e-6))
    dip, overshoot = step_response(time, voltage)
    assert dip == pytest.approx(0.011, rel=1e-3)
    assert overshoot == pytest.approx(0.0, abs=1e-3)


def test_output_that_rises_fails():
    time, voltage = ringing(2e6, 0.5e-6, amplitude=-0.01, final=1.011)
    with pytest.raises(StepError):
        step_response(time, voltage)


def test_short_waveform_fails():
    time, voltage = ringing(2e6, 0.5e-6)
    keep = time < STEP + 1e-6
    with pytest.raises(StepError):
        step_response(time[keep], voltage[keep])


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(StepError):
        read_wave(str(tmp_path / "absent.txt"))
    bad = tmp_path / "bad.txt"
    bad.write_text("time vout\n1e-6 0.99\n2e-6 oops\n")
    with pytest.raises(StepError):
        read_wave(str(bad))


@pytest.mark.parametrize("order", [(1e6, 2e6), (2e6, 1e6)])
def test_main_prints_worst_of_each_range(tmp_path, capsys, order):
    taus = {"light_0": 0.2e-6, "light_mid": 0.2e-6, "light_full": 0.2e-6,
            "heavy_0": 0.2e-6, "heavy_mid": 0.2e-6, "heavy_full": 0.2e-6}
    frequencies = {case: 1e6 for case in taus}
    frequencies["light_0"], frequencies["light_full"] = order
    frequencies["heavy_mid"], frequencies["heavy_full"] = order
    shares = {}
    for case in loadstep.CASES:
        time, voltage = ringing(frequencies[case], taus[case])
        write(tmp_path / f"loadstep_{case}.txt", time, voltage)
        shares[case] = step_response(time, voltage)[1]
    assert loadstep.main(["loadstep", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    light = max(shares[case] for case in loadstep.CASES if case.startswith("light"))
    heavy = max(shares[case] for case in loadstep.CASES if case.startswith("heavy"))
    assert float(printed["overshoot_light_pct"]) == pytest.approx(light, rel=1e-3)
    assert float(printed["overshoot_heavy_pct"]) == pytest.approx(heavy, rel=1e-3)
    assert light > 1.5 * min(shares["light_0"], shares["light_full"])


def test_main_fails_on_missing_case(tmp_path):
    assert loadstep.main(["loadstep", str(tmp_path)]) == 1
