"""Steady-state rail of the rectifier, bracketed by transients from preset storage voltages."""

import collections
import math

from rhorail import figures

WINDOW_V = 0.05
STEP_V = 0.02
FIRST_PRESETS_V = (1.4, 2.2, 3.0, 3.8)
PASSES = 4
QUANTITIES = ("preset", "mean", "slope")

Point = collections.namedtuple("Point", "preset_v mean_v slope_vps")


class RailError(Exception):
    pass


def read_points(text, count):
    found = figures.parse(text)
    return [Point(*(figures.number(found, f"{quantity}_{index}", RailError) for quantity in QUANTITIES))
            for index in range(1, count + 1)]


def bracket(points):
    """The neighbouring presets between which the slope falls through zero, lower first."""
    if not all(math.isfinite(value) for point in points for value in point):
        raise RailError("non-finite preset, mean or slope")
    points = sorted(points, key=lambda point: point.mean_v)
    if len(points) < 2:
        raise RailError("fewer than two presets")
    if any(low.mean_v == high.mean_v for low, high in zip(points, points[1:])):
        raise RailError("two presets settled at the same mean")

    # far from the rail a slope may bend, but it must cross zero exactly once, and downwards
    changes = [(low, high) for low, high in zip(points, points[1:]) if (low.slope_vps > 0) != (high.slope_vps > 0)]
    if not changes:
        side, edge = ("above the highest", points[-1]) if points[0].slope_vps > 0 else ("below the lowest", points[0])
        raise RailError(f"no bracket: the rail lies {side} preset, {edge.mean_v:.4f} V")
    if len(changes) > 1 or changes[0][0].slope_vps <= 0:
        raise RailError(
            "slope does not fall through zero exactly once: "
            + ", ".join(f"{point.slope_vps:+.4g} V/s at {point.mean_v:.4f} V" for point in points))
    return changes[0]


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
    """Presets a step either side of the best guess of the rail, or none once the bracket is narrow enough."""
    low, high = bracket(points)
    if high.mean_v - low.mean_v <= window:
        return []

    # the flattest two points whose slope falls give the best line, even where both lie on one side
    pairs = [(first, second) for first in points for second in points
             if first.mean_v < second.mean_v and first.slope_vps > second.slope_vps]
    first, second = min(pairs, key=lambda pair: max(abs(pair[0].slope_vps), abs(pair[1].slope_vps)))
    guess = zero_of_line(first, second)

    # a preset that would land next to an end of the bracket is left out, and that end stands in for it
    guess = min(max(guess, low.mean_v), high.mean_v)
    clearance = step / 4
    presets = [preset for preset in (guess - step, guess + step)
               if low.mean_v + clearance < preset < high.mean_v - clearance]
    return presets or [0.5 * (low.mean_v + high.mean_v)]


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
