"""Steady-state rail of the rectifier, bracketed by transients from preset storage voltages."""

import collections
import math
import re

WINDOW_V = 0.05
STEP_V = 0.02
FIRST_PRESETS_V = (1.4, 2.2, 3.0, 3.8)
PASSES = 4
QUANTITIES = ("preset", "mean", "slope")
LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")

Point = collections.namedtuple("Point", "preset_v mean_v slope_vps")


class RailError(Exception):
    pass


def read_points(text, count):
    found = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if match:
            found[match.group(1)] = match.group(2)
    points = []
    for index in range(1, count + 1):
        fields = []
        for quantity in QUANTITIES:
            name = f"{quantity}_{index}"
            if name not in found:
                raise RailError(f"missing {name}")
            try:
                value = float(found[name])
            except ValueError:
                raise RailError(f"{name} is not a number: {found[name]!r}") from None
            if not math.isfinite(value):
                raise RailError(f"{name} is not finite")
            fields.append(value)
        points.append(Point(*fields))
    return points


def ordered(points):
    if not all(math.isfinite(value) for point in points for value in point):
        raise RailError("non-finite preset, mean or slope")
    points = sorted(points, key=lambda point: point.mean_v)
    if len(points) < 2:
        raise RailError("fewer than two presets")
    for low, high in zip(points, points[1:]):
        if high.mean_v == low.mean_v or high.slope_vps >= low.slope_vps:
            raise RailError(
                f"slope does not fall with voltage ({low.slope_vps:g} V/s at {low.mean_v:.4f} V, "
                f"{high.slope_vps:g} V/s at {high.mean_v:.4f} V)")
    return points


def bracket(points):
    """The neighbouring presets between which the slope changes sign, lower first."""
    points = ordered(points)
    if points[0].slope_vps <= 0:
        raise RailError(f"no bracket: the rail lies below the lowest preset, {points[0].mean_v:.4f} V")
    if points[-1].slope_vps >= 0:
        raise RailError(f"no bracket: the rail lies above the highest preset, {points[-1].mean_v:.4f} V")
    for low, high in zip(points, points[1:]):
        if low.slope_vps > 0 > high.slope_vps:
            return low, high
    raise RailError("no bracket: a preset sits exactly at zero slope")


def zero_of_line(first, second):
    return first.mean_v - first.slope_vps * (second.mean_v - first.mean_v) / (second.slope_vps - first.slope_vps)


def rail(points, window=WINDOW_V):
    low, high = bracket(points)
    if high.mean_v - low.mean_v > window:
        raise RailError(
            f"no bracket within {window * 1e3:g} mV: the narrowest runs from {low.mean_v:.4f} "
            f"to {high.mean_v:.4f} V")
    return zero_of_line(low, high)


def next_presets(points, window=WINDOW_V, step=STEP_V):
    """Two presets about the best guess of the rail, or none once the bracket is narrow enough."""
    low, high = bracket(points)
    if high.mean_v - low.mean_v <= window:
        return []

    # the two flattest points give the best line, even where both lie on one side
    first, second = sorted(points, key=lambda point: abs(point.slope_vps))[:2]
    guess = zero_of_line(first, second)

    # new presets stay clear of the old ones, at least a tenth of a step inside the bracket
    bottom, top = low.mean_v + 1.1 * step, high.mean_v - 1.1 * step
    guess = min(max(guess, bottom), top) if bottom < top else 0.5 * (low.mean_v + high.mean_v)
    return [guess - step, guess + step]


def search(simulate, first=FIRST_PRESETS_V, passes=PASSES):
    """simulate(number, presets) returns a Point for each preset. Returns the rail and every point."""
    points = []
    presets = list(first)
    for number in range(1, passes + 1):
        found = simulate(number, presets)
        if len(found) != len(presets):
            raise RailError(f"pass {number} gave {len(found)} points for {len(presets)} presets")
        points += found
        presets = next_presets(points)
        if not presets:
            break
    return rail(points), points
