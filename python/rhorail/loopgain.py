"""Phase and gain margin from a broken-loop AC sweep.

The loop bench writes T = -v(FB)/v(FBIN) with ngspice's wrdata: a header line,
then frequency, real part and imaginary part on each row.
"""

import math
import os
import sys

import numpy as np

from rhorail.wrdata import read_columns

CASES = ("light_0", "light_max", "heavy_0", "heavy_max")
POINTS_PER_DECADE = 100
DECADES_PAST_CROSSOVER = 2.0


class LoopError(Exception):
    pass


class Margins:
    def __init__(self, pm_deg, gm_db, crossover_hz, gm_is_bound):
        self.pm_deg = pm_deg
        self.gm_db = gm_db
        self.crossover_hz = crossover_hz
        self.gm_is_bound = gm_is_bound


def read_sweep(path):
    data = read_columns(path, 3, 2, LoopError, "frequency, real, imaginary")
    frequency = data[:, 0]
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise LoopError(f"{path}: frequency must be positive and rising")
    return frequency, data[:, 1] + 1j * data[:, 2]


def _crossings(x, y, level, direction):
    """Indices i with y[i] on one side of level and y[i+1] on the other."""
    above = y - level
    if direction < 0:
        hits = (above[:-1] >= 0) & (above[1:] < 0)
    else:
        hits = (above[:-1] <= 0) & (above[1:] > 0)
    return np.nonzero(hits)[0]


def _interpolate(log_f, y, index, level):
    fraction = (level - y[index]) / (y[index + 1] - y[index])
    return log_f[index] + fraction * (log_f[index + 1] - log_f[index])


def _at(log_f, y, log_point):
    return float(np.interp(log_point, log_f, y))


def phase_deg(loop_gain):
    phase = np.degrees(np.unwrap(np.angle(np.asarray(loop_gain, dtype=complex))))

    # whole turns only, so the lowest point sits nearest 0
    return phase - 360.0 * round(phase[0] / 360.0)


def margins(frequency, loop_gain, name="loop"):
    frequency = np.asarray(frequency, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    log_f = np.log10(frequency)
    decades = log_f[-1] - log_f[0]
    if decades <= 0 or (len(frequency) - 1) / decades < POINTS_PER_DECADE - 1:
        raise LoopError(f"{name}: sweep is coarser than {POINTS_PER_DECADE} points per decade")

    magnitude_db = 20 * np.log10(np.abs(loop_gain))
    phase = phase_deg(loop_gain)
    if abs(phase[0]) > 90.0:
        raise LoopError(
            f"{name}: phase at {frequency[0]:g} Hz is {phase[0]:.1f} deg, "
            "so the loop is inverted or its feedback is positive")

    downward = _crossings(log_f, magnitude_db, 0.0, -1)
    if len(downward) == 0:
        raise LoopError(f"{name}: loop gain never falls through 0 dB in the sweep")

    # worst phase margin over every unity-gain crossing
    pm = None
    crossover = None
    for index in downward:
        log_c = _interpolate(log_f, magnitude_db, index, 0.0)
        margin = 180.0 + _at(log_f, phase, log_c)
        margin = (margin + 180.0) % 360.0 - 180.0
        if pm is None or margin < pm:
            pm, crossover = margin, log_c
    last_crossover = _interpolate(log_f, magnitude_db, downward[-1], 0.0)
    if log_f[-1] - last_crossover < DECADES_PAST_CROSSOVER:
        raise LoopError(
            f"{name}: sweep ends {log_f[-1] - last_crossover:.2f} decades past crossover, "
            f"fewer than {DECADES_PAST_CROSSOVER:g}")

    # worst gain margin over every -180 deg crossing, odd turns included
    gm = None
    turns = math.floor((-180.0 - phase.min()) / 360.0) if phase.min() <= -180.0 else -1
    for turn in range(turns + 1):
        level = -180.0 - 360.0 * turn
        for index in _crossings(log_f, phase, level, -1):
            log_p = _interpolate(log_f, phase, index, level)
            margin = -_at(log_f, magnitude_db, log_p)
            if gm is None or margin < gm:
                gm = margin
    gm_is_bound = gm is None
    if gm_is_bound:
        gm = -float(magnitude_db[-1])
    return Margins(float(pm), float(gm), float(10 ** crossover), gm_is_bound)


def report(cases, read):
    """Print each case's margins; read(case) gives frequency, loop gain and a name for errors."""
    failed = False
    for case in cases:
        try:
            frequency, loop_gain, name = read(case)
            result = margins(frequency, loop_gain, name=name)
        except LoopError as error:
            print(f"error: {error}", file=sys.stderr)
            print(f"error: {error}")
            failed = True
            continue
        print(f"ugf_{case}_hz = {result.crossover_hz:.6g}")
        print(f"pm_{case} = {result.pm_deg:.3f}")
        print(f"gm_{case} = {result.gm_db:.3f}")
        if result.gm_is_bound:
            print(f"note: gm_{case} is a bound, the gain at the sweep end, "
                  "since the phase never reaches -180 deg in the sweep")
    return 1 if failed else 0


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")

    def read(case):
        path = os.path.join(folder, f"loop_{case}.txt")
        return (*read_sweep(path), path)

    return report(CASES, read)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
