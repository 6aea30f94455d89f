import math

import numpy as np
import pytest

from rhorail import loopgain
from rhorail.loopgain import LoopError


def sweep(start=10.0, stop=1e8, per_decade=100):
    decades = math.log10(stop / start)
    return np.logspace(math.log10(start), math.log10(stop), int(round(decades * per_decade)) + 1)


def poles(gain, *corners):
    def response(frequency):
        value = gain + 0j
        for corner in corners:
            value = value / (1 + 1j * frequency / corner)
        return value
    return response


def write(path, frequency, values):
    with open(path, "w") as handle:
        handle.write(" frequency       t               t\n")
        for f, v in zip(frequency, values):
            handle.write(f" {f:.8e} {v.real:.8e} {v.imag:.8e}\n")
    return path


def bisect(function, low, high):
    """Root of function in log frequency between low and high, by bisection."""
    a, b = math.log10(low), math.log10(high)
    fa = function(10 ** a)
    for _ in range(200):
        m = 0.5 * (a + b)
        fm = function(10 ** m)
        if (fm < 0) == (fa < 0):
            a, fa = m, fm
        else:
            b = m
    return 10 ** (0.5 * (a + b))


two_pole = poles(1000.0, 100.0, 200e3)
three_pole = poles(1000.0, 100.0, 100e3, 1e6)


def three_pole_phase(frequency):
    return -sum(math.degrees(math.atan(frequency / p)) for p in (100.0, 100e3, 1e6))


def test_two_pole_known_margins(tmp_path):
    f = sweep()
    path = write(tmp_path / "loop.txt", f, two_pole(f))
    result = loopgain.margins(*loopgain.read_sweep(str(path)))

    crossover = bisect(lambda x: abs(two_pole(x)) - 1.0, 1e3, 1e7)
    pm = 180.0 - math.degrees(math.atan(crossover / 100.0) + math.atan(crossover / 200e3))
    assert result.crossover_hz == pytest.approx(crossover, rel=2e-3)
    assert result.pm_deg == pytest.approx(pm, abs=0.2)
    assert 60 < result.pm_deg < 75

    # no -180 deg crossing, so the gain at the sweep end bounds the margin
    assert result.gm_is_bound
    assert result.gm_db == pytest.approx(-20 * math.log10(abs(two_pole(f[-1]))), abs=1e-6)


def test_three_pole_known_margins(tmp_path):
    f = sweep()
    path = write(tmp_path / "loop.txt", f, three_pole(f))
    result = loopgain.margins(*loopgain.read_sweep(str(path)))

    crossover = bisect(lambda x: abs(three_pole(x)) - 1.0, 1e3, 1e7)
    pm = 180.0 + three_pole_phase(crossover)
    phase_cross = bisect(lambda x: three_pole_phase(x) + 180.0, 1e3, 1e8)
    gm = -20 * math.log10(abs(three_pole(phase_cross)))
    assert not result.gm_is_bound
    assert result.pm_deg == pytest.approx(pm, abs=0.2)
    assert result.gm_db == pytest.approx(gm, abs=0.1)
    assert 40 < result.pm_deg < 60
    assert 10 < result.gm_db < 25


def test_gain_doubled_moves_both_margins(tmp_path):
    f = sweep()
    base = loopgain.margins(f, three_pole(f))
    doubled = loopgain.margins(f, 2 * three_pole(f))
    assert base.gm_db - doubled.gm_db == pytest.approx(20 * math.log10(2), abs=0.05)
    assert base.pm_deg - doubled.pm_deg > 5


def test_inverted_loop_fails(tmp_path):
    f = sweep()
    path = write(tmp_path / "loop.txt", f, -three_pole(f))
    with pytest.raises(LoopError, match="inverted"):
        loopgain.margins(*loopgain.read_sweep(str(path)))


def test_phase_wrapping_across_180(tmp_path):
    # an unstable four-pole loop: its written phase wraps from -180 to +180 before
    # crossover, so the margin must come out negative rather than near 360 deg
    response = poles(1e4, 10.0, 1e3, 3e3, 1e4)
    f = sweep(start=1.0, stop=1e7)
    wrapped = np.degrees(np.angle(response(f)))
    assert np.any(np.diff(wrapped) > 300)
    result = loopgain.margins(*loopgain.read_sweep(str(write(tmp_path / "loop.txt", f, response(f)))))

    crossover = bisect(lambda x: abs(response(x)) - 1.0, 1e2, 1e6)
    exact = 180.0 - sum(math.degrees(math.atan(crossover / p)) for p in (10.0, 1e3, 3e3, 1e4))
    assert exact < -20
    assert result.pm_deg == pytest.approx(exact, abs=0.3)
    assert result.gm_db < 0


def test_phase_shifted_by_whole_turns(tmp_path):
    f = sweep()
    turned = three_pole(f) * np.exp(1j * 2 * math.pi)
    result = loopgain.margins(f, turned)
    assert result.pm_deg == pytest.approx(loopgain.margins(f, three_pole(f)).pm_deg, abs=1e-9)


def test_truncated_sweep_fails(tmp_path):
    crossover = bisect(lambda x: abs(three_pole(x)) - 1.0, 1e3, 1e7)
    f = sweep(stop=crossover * 30)
    path = write(tmp_path / "loop.txt", f, three_pole(f))
    with pytest.raises(LoopError, match="decades past crossover"):
        loopgain.margins(*loopgain.read_sweep(str(path)))


def test_coarse_sweep_fails():
    f = sweep(per_decade=10)
    with pytest.raises(LoopError, match="points per decade"):
        loopgain.margins(f, three_pole(f))


def test_no_crossover_fails():
    f = sweep()
    with pytest.raises(LoopError, match="0 dB"):
        loopgain.margins(f, poles(0.5, 100.0, 1e5)(f))


def shaped(magnitude_db, phase_deg):
    return 10 ** (np.asarray(magnitude_db) / 20) * np.exp(1j * np.radians(phase_deg))


def two_crossings(f, first_phase, second_phase):
    """Gain falls through 0 dB near 1 kHz and again near 100 kHz, with a bump between."""
    log_f = np.log10(f)
    magnitude = np.interp(log_f, [1, 2.6, 3, 4, 4.9, 5.1, 8], [40, 2, -6, 10, 2, -6, -60])
    phase = np.interp(log_f, [1, 2.5, 3.2, 4, 4.8, 5.2, 8],
                      [-10, first_phase, first_phase, -100, second_phase, second_phase, -170])
    return shaped(magnitude, phase)


@pytest.mark.parametrize("first, second, worst", [(-150, -110, 30), (-110, -150, 30)])
def test_worst_of_two_crossovers(first, second, worst):
    f = sweep()
    result = loopgain.margins(f, two_crossings(f, first, second))
    assert result.pm_deg == pytest.approx(worst, abs=0.5)


def two_phase_crossings(f, first_gain, second_gain):
    """Phase dips through -180 deg near 10 MHz and again near 30 MHz."""
    log_f = np.log10(f)
    magnitude = np.interp(log_f, [1, 4, 7, 7.5, 8], [40, 0, first_gain, second_gain, -80])
    phase = np.interp(log_f, [1, 4, 6.9, 7.1, 7.4, 7.6, 8], [-10, -120, -170, -190, -170, -190, -200])
    return shaped(magnitude, phase)


@pytest.mark.parametrize("first, second", [(-25, -12), (-12, -25)])
def test_worst_of_two_phase_crossings(first, second):
    f = sweep()
    result = loopgain.margins(f, two_phase_crossings(f, first, second))
    assert not result.gm_is_bound
    assert 11 < result.gm_db < 14


def test_empty_file_fails(tmp_path):
    path = tmp_path / "loop_light_0.txt"
    path.write_text("")
    with pytest.raises(LoopError, match="loop_light_0.txt"):
        loopgain.read_sweep(str(path))


def test_garbled_file_fails(tmp_path):
    f = sweep()
    path = write(tmp_path / "loop_heavy_0.txt", f, three_pole(f))
    lines = path.read_text().splitlines()
    lines[50] = " 1.2e3 garbage 0.1"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(LoopError, match="loop_heavy_0.txt:51"):
        loopgain.read_sweep(str(path))


def test_missing_file_fails(tmp_path):
    with pytest.raises(LoopError, match="no such file"):
        loopgain.read_sweep(str(tmp_path / "loop_heavy_max.txt"))


def test_command_prints_no_number_for_a_bad_case(tmp_path, capsys):
    f = sweep()
    for case in loopgain.CASES:
        write(tmp_path / f"loop_{case}.txt", f, three_pole(f))
    (tmp_path / "loop_heavy_max.txt").write_text("frequency t t\n")
    assert loopgain.main(["loopgain", str(tmp_path)]) == 1
    out = capsys.readouterr().out
    assert "pm_light_0 = " in out
    assert "pm_heavy_max" not in out and "gm_heavy_max" not in out
    assert "loop_heavy_max.txt" in out
