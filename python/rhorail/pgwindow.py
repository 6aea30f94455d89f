"""Output band while power-good is high, and the time power-good takes to fall.

The overload bench writes each case with ngspice's wrdata: a header line, then time,
VOUT and PGOOD on each row. The pin swings from 0 to VOUT, so it counts as high above
half of VOUT and above PIN_FLOOR_V. Every time VOUT leaves BAND_V the pin may stay high
for REACTION_S at most; the band figures leave out that much time after each exit, and
the reaction figure is the time from an exit to the pin going low (or to VOUT coming
back, where it comes back first).
"""

import os
import sys

import numpy as np

from rhorail.wrdata import read_columns

CASES = ("short_light", "short_heavy", "over_light", "over_heavy")
BAND_V = (0.9, 1.1)
REACTION_S = 0.5e-6
PIN_FLOOR_V = 0.1
EVENT_S = 10e-6
LOADED_V = 5e-3


class WindowError(Exception):
    pass


def read_wave(path):
    data = read_columns(path, 3, 10, WindowError, "time, VOUT and PGOOD")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise WindowError(f"{path}: time must rise")
    return data[:, 0], data[:, 1], data[:, 2]


def pin_high(vout, pgood):
    return (pgood > 0.5 * vout) & (pgood > PIN_FLOOR_V)


def excursions(time, vout, band=BAND_V):
    """(start, end) index pairs of the runs where VOUT is outside the band."""
    outside = (vout < band[0]) | (vout > band[1])
    edges = np.diff(outside.astype(int))
    starts = list(np.flatnonzero(edges == 1) + 1)
    ends = list(np.flatnonzero(edges == -1) + 1)
    if outside[0]:
        starts.insert(0, 0)
    if outside[-1]:
        ends.append(len(vout))
    return list(zip(starts, ends))


def window(time, vout, pgood, reaction_s=REACTION_S, band=BAND_V):
    """Lowest and highest VOUT while the pin is high outside the reaction time, the longest
    reaction in seconds, and the number of excursions after the pin first rose."""
    high = pin_high(vout, pgood)
    if not np.any(high):
        raise WindowError("power-good never rose")
    # the power-up before the pin first rises is not an excursion
    first = int(np.argmax(high))
    runs = [(start, end) for start, end in excursions(time, vout, band) if start > first]
    judged = high.copy()
    reaction = 0.0
    for start, end in runs:
        judged &= ~((time >= time[start]) & (time < time[start] + reaction_s))
        if not high[start]:
            continue
        low = np.flatnonzero(~high[start:end])
        stop = start + low[0] if low.size else end
        stop_time = time[stop] if stop < len(time) else time[-1]
        reaction = max(reaction, float(stop_time - time[start]))
    if not np.any(judged):
        raise WindowError("power-good was high only within reaction times")
    lowest = float(np.min(vout[judged]))
    highest = float(np.max(vout[judged]))
    return lowest, highest, reaction, len(runs)


def judge_case(case, time, vout, pgood, event_s):
    """A case must start with the pin high, its event must load the output by LOADED_V at
    least, and a short must drive VOUT out of the band."""
    before = time < event_s
    if not np.any(pin_high(vout[before], pgood[before])):
        raise WindowError(f"power-good never rose before the event in case {case}")
    lowest, highest, reaction, count = window(time, vout, pgood)
    if case.startswith("short") and count == 0:
        raise WindowError(f"the short never pulled the output down in case {case}")
    # an overload may leave the output in its band, but it must load it
    level = vout[(time >= event_s - 1e-6) & before]
    during = vout[(time >= event_s) & (time < event_s + EVENT_S)]
    if level.size == 0 or during.size == 0 or np.mean(level) - np.min(during) < LOADED_V:
        raise WindowError(f"the event never loaded the output in case {case}")
    return lowest, highest, reaction


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    event_s = float(os.environ.get("OVERLOAD_EVENT_S", "40e-6"))
    lows, highs, reactions = [], [], []
    failed = False
    for case in CASES:
        path = os.path.join(folder, f"overload_{case}.txt")
        try:
            lowest, highest, reaction = judge_case(case, *read_wave(path), event_s)
        except WindowError as error:
            print(f"error: {path}: {error}", file=sys.stderr)
            print(f"error: {path}: {error}")
            failed = True
            continue
        print(f"vout_min_pg_{case}_v = {lowest:.5g}")
        print(f"vout_max_pg_{case}_v = {highest:.5g}")
        print(f"reaction_{case}_us = {reaction * 1e6:.4g}")
        lows.append(lowest)
        highs.append(highest)
        reactions.append(reaction)
    if failed:
        return 1
    print(f"vout_min_pg_v = {min(lows):.5g}")
    print(f"vout_max_pg_v = {max(highs):.5g}")
    print(f"reaction_us = {max(reactions) * 1e6:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
