"""Dip and overshoot of the regulator output after a small load step.

The loadstep bench writes each case's output with ngspice's wrdata: a header line,
then time and voltage on each row. The step comes at STEP_S. The dip is the level
just before the step less the lowest point after it. The overshoot is the first
peak after that lowest point less the settled final level, as a share of the dip,
and is zero where the output comes back without passing the final level.
"""

import math
import os
import sys

import numpy as np

from rhorail.wrdata import read_columns

CASES = ("light_0", "light_mid", "light_full", "heavy_0", "heavy_mid", "heavy_full")
STEP_S = 60e-6
BEFORE_S = 1e-6
SETTLED_S = 2e-6


class StepError(Exception):
    pass


def read_wave(path):
    data = read_columns(path, 2, 10, StepError, "time and voltage")
    if np.any(np.diff(data[:, 0]) < 0):
        raise StepError(f"{path}: time must not fall")
    return data[:, 0], data[:, 1]


def step_response(time, voltage, step_s=STEP_S):
    if time[0] > step_s - BEFORE_S or time[-1] < step_s + 4 * SETTLED_S:
        raise StepError("the waveform does not cover the step and its settling")
    before = voltage[(time >= step_s - BEFORE_S) & (time < step_s)]
    final = voltage[time >= time[-1] - SETTLED_S]
    if before.size == 0 or final.size == 0:
        raise StepError("no samples before the step or at the end")
    start = float(np.mean(before))
    settled = float(np.mean(final))
    after = time >= step_s
    low_index = np.flatnonzero(after)[0] + int(np.argmin(voltage[after]))
    dip = start - float(voltage[low_index])
    if dip <= 0:
        raise StepError("the output does not dip after the step")
    # first maximum after the lowest point: where the output falls back by a fiftieth of the dip
    # from its highest level so far, so that solver noise is not taken for a peak
    rest = voltage[low_index:]
    highest = np.maximum.accumulate(rest)
    turned = np.flatnonzero(highest - rest > 0.02 * dip)
    peak = float(highest[turned[0]]) if turned.size else float(highest[-1])
    overshoot = max(0.0, peak - settled)
    return dip, overshoot / dip * 100.0


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    worst = {"light": None, "heavy": None}
    failed = False
    for case in CASES:
        path = os.path.join(folder, f"loadstep_{case}.txt")
        try:
            dip, overshoot = step_response(*read_wave(path))
        except StepError as error:
            print(f"error: {path}: {error}", file=sys.stderr)
            print(f"error: {path}: {error}")
            failed = True
            continue
        print(f"dip_{case}_mv = {dip * 1000:.4g}")
        print(f"overshoot_{case}_pct = {overshoot:.4g}")
        side = case.split("_")[0]
        if worst[side] is None or overshoot > worst[side]:
            worst[side] = overshoot
    if failed:
        return 1
    for side, value in worst.items():
        print(f"overshoot_{side}_pct = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
