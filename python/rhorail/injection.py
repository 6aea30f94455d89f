"""Loop gain from Middlebrook's double injection at one point of a closed loop.

The voltage run gives Tv = -v(FB)/v(FBIN) with a test voltage in series from FB to FBIN. The
current run drives a test current into FB and gives Ti, the current into the FB side over the
current into the FBIN side. The loop gain with the true loading on both sides is then
T = (Tv Ti - 1) / (Tv + Ti + 2).
"""

import os
import sys

import numpy as np

from rhorail import loopgain
from rhorail.loopgain import LoopError


def loop_gain(voltage_ratio, current_ratio):
    voltage_ratio = np.asarray(voltage_ratio, dtype=complex)
    current_ratio = np.asarray(current_ratio, dtype=complex)
    denominator = voltage_ratio + current_ratio + 2
    if np.any(denominator == 0):
        raise LoopError("Tv + Ti + 2 is zero, so the two runs do not describe one loop")
    return (voltage_ratio * current_ratio - 1) / denominator


def read_case(folder, case):
    frequency, voltage_ratio = loopgain.read_sweep(os.path.join(folder, f"voltage_{case}.txt"))
    other, current_ratio = loopgain.read_sweep(os.path.join(folder, f"current_{case}.txt"))
    if len(other) != len(frequency) or not np.allclose(other, frequency, rtol=1e-9):
        raise LoopError(f"{case}: the voltage and current runs have different frequencies")
    return frequency, loop_gain(voltage_ratio, current_ratio)


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    return loopgain.report(loopgain.CASES, lambda case: (*read_case(folder, case), case))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
