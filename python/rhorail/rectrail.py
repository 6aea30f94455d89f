"""Steady-state rail of the rectifier from two preset transients.

The rect bench starts the storage at two presets and prints, for each, the mean
voltage and mean slope over the last microsecond.  Near steady state the slope
is linear in the rail, so the rail settles where the line through both points
reaches zero slope.
"""

import math
import os
import re
import sys

FIGURES = ("mean_lo_v", "slope_lo_vps", "mean_hi_v", "slope_hi_vps")
LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class RailError(Exception):
    pass


def read_figures(path, names=FIGURES):
    if not os.path.isfile(path):
        raise RailError(f"{path}: no such file")
    found = {}
    with open(path, errors="replace") as handle:
        for line in handle:
            match = LINE.match(line)
            if match and match.group(1) in names:
                try:
                    found[match.group(1)] = float(match.group(2))
                except ValueError:
                    raise RailError(f"{path}: {match.group(1)} is not a number: {match.group(2)!r}")
    missing = [name for name in names if name not in found]
    if missing:
        raise RailError(f"{path}: missing {', '.join(missing)}")
    return found


def zero_slope(v_lo, slope_lo, v_hi, slope_hi):
    values = (v_lo, slope_lo, v_hi, slope_hi)
    if not all(math.isfinite(value) for value in values):
        raise RailError("non-finite mean or slope")
    if v_hi <= v_lo:
        raise RailError(f"the high preset settled at {v_hi:g} V, not above the low one at {v_lo:g} V")
    if slope_hi >= slope_lo:
        raise RailError(
            f"slope does not fall with voltage ({slope_lo:g} V/s at {v_lo:g} V, "
            f"{slope_hi:g} V/s at {v_hi:g} V)")
    return v_lo - slope_lo * (v_hi - v_lo) / (slope_hi - slope_lo)


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(folder, "run.log")
    try:
        figures = read_figures(path)
        rail = zero_slope(*(figures[name] for name in FIGURES))
    except RailError as error:
        print(f"error: {error}", file=sys.stderr)
        print(f"error: {error}")
        return 1
    print(f"vrect_40u = {rail:.5f}")
    low, high = figures["mean_lo_v"], figures["mean_hi_v"]
    if not low <= rail <= high:
        # far from the presets the straight line says only on which side the rail lies
        side = "above" if rail > high else "below"
        print(f"note: the rail lies {side} both presets, so vrect_40u is extrapolated "
              f"{min(abs(rail - low), abs(rail - high)):.3f} V beyond them")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
