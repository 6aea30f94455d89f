import numpy as np
import pytest

from rhorail import pgwindow
from rhorail.pgwindow import WindowError, judge_case, read_wave, window

EVENT = 40e-6


def trace(dip_at=EVENT, dip_to=0.0, dip_for=10e-6, pin_falls_after=0.3e-6, pin_back_after=15e-6):
    """A regulated output with the pin high from 20 us, a dip of VOUT at dip_at, and a pin that
    falls pin_falls_after the output leaves the band and comes back pin_back_after the dip ends."""
    time = np.arange(0, 90e-6, 5e-9)
    vout = np.where(time < 5e-6, time / 5e-6, 1.0)
    vout = np.where((time >= dip_at) & (time < dip_at + dip_for), dip_to, vout)
    high = (time >= 20e-6) & ~((time >= dip_at + pin_falls_after) & (time < dip_at + dip_for + pin_back_after))
    # a pin driven high from VOUT, held near half a volt by its driver's well while VOUT is gone
    pgood = np.where(high, np.maximum(vout, 0.5), 0.0)
    return time, vout, pgood


def test_fast_pin_gives_reaction_and_band():
    lowest, highest, reaction, count = window(*trace())
    assert count == 1
    assert reaction == pytest.approx(0.3e-6, abs=10e-9)
    assert lowest == pytest.approx(1.0)
    assert highest == pytest.approx(1.0)


def test_slow_pin_shows_the_output_outside_the_band():
    lowest, highest, reaction, _ = window(*trace(pin_falls_after=2e-6))
    assert reaction == pytest.approx(2e-6, abs=10e-9)
    # the dip is seen past the half microsecond that is left out
    assert lowest == pytest.approx(0.0)


def test_pin_that_follows_a_collapsed_output_counts_as_high():
    time, vout, pgood = trace(pin_falls_after=1e-3)
    lowest, _, reaction, _ = window(time, vout, pgood)
    assert lowest == pytest.approx(0.0)
    assert reaction == pytest.approx(10e-6, abs=10e-9)


def test_pin_rising_onto_a_high_output_is_seen():
    time, vout, pgood = trace()
    overshoot = (time >= 60e-6) & (time < 80e-6)
    vout = np.where(overshoot, 1.8, vout)
    pgood = np.where(overshoot, np.where(time >= 70e-6, 1.8, 0.0), pgood)
    _, highest, reaction, count = window(time, vout, pgood)
    assert count == 2
    assert highest == pytest.approx(1.8)
    # the pin was low when VOUT left the band upward, so that excursion adds no reaction time
    assert reaction == pytest.approx(0.3e-6, abs=10e-9)


def test_short_excursion_with_the_pin_high_is_left_out():
    lowest, highest, reaction, count = window(*trace(dip_to=0.88, dip_for=0.3e-6, pin_falls_after=1e-3))
    assert count == 1
    assert reaction == pytest.approx(0.3e-6, abs=10e-9)
    assert lowest == pytest.approx(1.0)


def test_worst_case_is_taken_in_either_order(tmp_path, capsys):
    waves = {
        "short_light": trace(pin_falls_after=0.2e-6),
        "short_heavy": trace(pin_falls_after=0.4e-6),
        "over_light": trace(dip_to=0.85, pin_falls_after=0.1e-6),
        "over_heavy": trace(dip_to=0.8, pin_falls_after=0.3e-6),
    }
    for order in (list(waves), list(reversed(list(waves)))):
        folder = tmp_path / "_".join(order[:1])
        folder.mkdir()
        for case in order:
            write(folder / f"overload_{case}.txt", *waves[case])
        assert pgwindow.main(["pgwindow", str(folder)]) == 0
        printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
        assert float(printed["reaction_us"]) == pytest.approx(0.4, abs=0.01)
        assert float(printed["reaction_short_light_us"]) == pytest.approx(0.2, abs=0.01)


def test_case_without_power_good_fails():
    time, vout, pgood = trace()
    with pytest.raises(WindowError, match="never rose"):
        judge_case("short_light", time, vout, np.zeros_like(pgood), EVENT)


def test_overload_that_keeps_the_band_passes_but_one_that_never_loads_fails():
    time, vout, pgood = trace(dip_to=0.95, pin_falls_after=1e-3)
    assert judge_case("over_light", time, vout, pgood, EVENT)[2] == 0.0
    time, vout, pgood = trace(dip_to=0.998, pin_falls_after=1e-3)
    with pytest.raises(WindowError, match="never loaded the output in case over_heavy"):
        judge_case("over_heavy", time, vout, pgood, EVENT)


def test_short_that_never_pulls_the_output_down_fails():
    time, vout, pgood = trace(dip_to=1.0)
    with pytest.raises(WindowError, match="short never pulled the output down in case short_heavy"):
        judge_case("short_heavy", time, vout, pgood, EVENT)


def write(path, time, vout, pgood):
    with open(path, "w") as handle:
        handle.write("time vout pgood\n")
        for row in zip(time, vout, pgood):
            handle.write(f"{row[0]:.9e} {row[1]:.9e} {row[2]:.9e}\n")


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(WindowError, match="no such file"):
        read_wave(str(tmp_path / "absent.txt"))
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time vout pgood\n0 1.0 1.0\n1e-9 one 1.0\n")
    with pytest.raises(WindowError, match="not a number"):
        read_wave(str(garbled))
    short_rows = tmp_path / "columns.txt"
    short_rows.write_text("time vout pgood\n" + "".join(f"{i}e-9 1.0\n" for i in range(20)))
    with pytest.raises(WindowError, match="expected"):
        read_wave(str(short_rows))


def test_missing_case_fails_the_run(tmp_path, capsys):
    for case in pgwindow.CASES[:-1]:
        write(tmp_path / f"overload_{case}.txt", *trace())
    assert pgwindow.main(["pgwindow", str(tmp_path)]) == 1
    assert "overload_over_heavy.txt" in capsys.readouterr().out

