import math

import pytest

from rhorail import rectrail
from rhorail.rectrail import Point, RailError


def point(mean, slope):
    return Point(mean, mean, slope)


def test_rail_between_unequal_slopes():
    # zero three quarters of the way up: 2.80 + 0.04 * 6 / 8
    low, high = point(2.80, 6e3), point(2.84, -2e3)
    assert rectrail.rail([low, high]) == pytest.approx(2.83, abs=1e-9)
    assert rectrail.rail([high, low]) == pytest.approx(2.83, abs=1e-9)


def test_bracket_picks_the_sign_change():
    points = [point(1.4, 9e4), point(3.0, -1.2e4), point(2.2, 4e4), point(3.8, -6e4)]
    assert rectrail.bracket(points) == (point(2.2, 4e4), point(3.0, -1.2e4))
    assert rectrail.bracket(points[::-1]) == (point(2.2, 4e4), point(3.0, -1.2e4))


def test_wide_bracket_is_not_a_rail():
    with pytest.raises(RailError, match="within 50 mV"):
        rectrail.rail([point(2.2, 4e4), point(3.0, -1.2e4)])


@pytest.mark.parametrize("slopes, side", [((3e4, 1e4), "above"), ((-1e4, -3e4), "below")])
def test_no_bracket_fails(slopes, side):
    with pytest.raises(RailError, match=f"no bracket: the rail lies {side}"):
        rectrail.rail([point(1.4, slopes[0]), point(1.6, slopes[1])])


def test_slope_rising_through_zero_fails():
    with pytest.raises(RailError, match="does not fall through zero exactly once"):
        rectrail.bracket([point(1.4, -4e4), point(1.6, 4e4)])


def test_second_sign_change_fails():
    with pytest.raises(RailError, match="exactly once"):
        rectrail.bracket([point(1.4, 4e4), point(2.2, -1e4), point(3.0, 2e3), point(3.8, -5e4)])


def test_bent_slope_far_from_the_rail_is_ignored():
    # a preset far above the rail that loses charge more slowly than a nearer one
    points = [point(1.5, 8.6e4), point(2.3, 6.2e4), point(2.98, -8.8e3), point(3.79, -1.2e3)]
    assert rectrail.bracket(points) == (point(2.3, 6.2e4), point(2.98, -8.8e3))
    low, high = rectrail.next_presets(points)
    assert low == pytest.approx(2.3 + 0.68 * 6.2e4 / 7.08e4 - 0.02, abs=1e-9)
    assert high == pytest.approx(low + 0.04, abs=1e-12)


def test_next_presets_take_the_two_flattest_points():
    # both flattest points lie below the rail, so the line through them is extended to 2.87
    points = [point(2.2, 4e4), point(2.75, 9e3), point(2.79, 6e3), point(3.0, -1.2e4)]
    for order in (points, points[::-1]):
        low, high = rectrail.next_presets(order)
        assert low == pytest.approx(2.85, abs=1e-9)
        assert high == pytest.approx(2.89, abs=1e-9)


def test_next_presets_stay_inside_the_bracket():
    # the guess lies 14 mV below the upper end, which then stands in for the upper preset
    points = [point(2.2, 4e4), point(2.79, 6e3), point(2.80, 5.99e3), point(2.9, -1e3)]
    presets = rectrail.next_presets(points)
    assert presets == [pytest.approx(2.80 + 0.1 * 5.99 / 6.99 - 0.02, abs=1e-9)]


def test_next_presets_stop_at_a_narrow_bracket():
    assert rectrail.next_presets([point(2.80, 6e3), point(2.84, -2e3)]) == []


def rectifier(rail, per_volt=8e4, bend=-6e4):
    """Slope of a curved rectifier, zero at rail."""
    def simulate(number, presets):
        found = []
        for preset in presets:
            offset = preset - rail
            found.append(Point(preset, preset, -per_volt * offset + bend * offset * abs(offset)))
        return found
    return simulate


@pytest.mark.parametrize("rail", [1.47, 2.58, 2.82, 2.97, 3.42])
def test_search_finds_a_curved_rail(rail):
    value, points = rectrail.search(rectifier(rail))
    assert value == pytest.approx(rail, abs=1e-3)
    assert len(points) <= 8


def test_search_without_bracket_fails():
    with pytest.raises(RailError, match="above the highest"):
        rectrail.search(rectifier(4.5))


def test_search_out_of_passes_fails():
    with pytest.raises(RailError, match="within 50 mV"):
        rectrail.search(rectifier(2.82), passes=1)


def log(number):
    return "".join(f"preset_{k} = {1.4 + k / 10}\nmean_{k} = {1.41 + k / 10}\nslope_{k} = {-1e4 * k}\n"
                   for k in range(1, number + 1))


def test_read_points():
    points = rectrail.read_points("Circuit: rect\n" + log(2), 2)
    assert points == [pytest.approx(Point(1.5, 1.51, -1e4)), pytest.approx(Point(1.6, 1.61, -2e4))]


def test_read_points_missing_fails():
    with pytest.raises(RailError, match="no preset_3"):
        rectrail.read_points(log(2), 3)


@pytest.mark.parametrize("value, message", [("5,5e4", "not a number"), ("nan", "not finite")])
def test_read_points_garbled_fails(value, message):
    with pytest.raises(RailError, match=message):
        rectrail.read_points(log(2).replace("slope_2 = -20000.0", f"slope_2 = {value}"), 2)


@pytest.mark.parametrize("value", [math.nan, math.inf])
def test_non_finite_point_fails(value):
    with pytest.raises(RailError, match="non-finite"):
        rectrail.rail([point(2.80, value), point(2.84, -2e3)])
