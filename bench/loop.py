"""Regulator loop gain in four load and range cases at the point between FB and FBIN.

Usage: loop.py [break|injection]. break opens the loop there (the bench of the margin rows);
injection keeps it closed and writes the two double-injection sweeps of the cross-check.
"""

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from rhorail import spicerun  # noqa: E402

# name, light range, load resistance (20 uA light and 200 uA heavy at 1.0 V)
CASES = (("light_0", 1, "1e12"), ("light_max", 1, "50e3"), ("heavy_0", 0, "1e12"), ("heavy_max", 0, "5e3"))


class BenchError(Exception):
    pass


def preamble(title, mode):
    return "\n".join([
        title,
        f'.include "{os.environ["SIGNOFF_HEADER"]}"',
        f'.include "{os.environ["SIGNOFF_NETLIST"]}"',
        f'.include "{ROOT}/spice/ldo.sp"',
        f'.include "{ROOT}/bench/lib/lightdrv.sp"',
        f'.include "{ROOT}/bench/loop.sp"',
        f'.include "{ROOT}/bench/loop_{mode}.sp"',
    ]) + "\n"


def powerup_deck(mode):
    lines = [".control", "set num_threads=1"]
    for name, light, load in CASES:
        lines += [
            f"alterparam lightrange = {light}",
            f"alterparam rload = {load}",
            "alterparam poweron = 1",
            *["alterparam closed = 1"] * (mode == "break"),
            "reset",
            "save vout",
            "tran 10n 100u",
            f"wrnodev state_{name}.txt",
            "destroy all",
        ]
    lines += ["quit 0", ".endc", ".end"]
    return preamble("loop: each case powered up with the loop closed", mode) + "\n".join(lines) + "\n"


def read_state(path):
    return spicerun.node_voltages(path, BenchError)


def replica_levels(state, name):
    try:
        return {
            "tail_current": (state["xldo.xcore.taile"] - state["xldo.xcore.tail"]) / (state["sense"] / 1e-6),
            "level_fl": state["xldo.xcore.fl"],
            "level_fr": state["xldo.xcore.fr"],
        }
    except KeyError as missing:
        raise BenchError(f"{name}: no voltage of {missing} after power-up") from None


def checks(name, light, replica):
    lines = [
        "let fail = 0",
        "let output = v(vout)",
        "let rail = v(vrect)",
        "let lighth = v(xldo.light_h)",
        "let tail = (v(xldo.xcore.taile) - v(xldo.xcore.tail)) / (v(sense) / 1u) * 1e6",
        f'echo "lighth_{name}_v = $&lighth"',
        f'echo "tail_{name}_ua = $&tail"',
        "if abs(output - 1) > 0.1",
        f'  echo "error: {name} is out of regulation, vout = $&output"',
        "  let fail = 1",
        "end",
    ]

    # a case stuck in the heavy range would pass every light row
    if light:
        lines += [
            "if lighth < 0.7 * rail | tail > 0.8",
            f'  echo "error: {name} is not in the light range"',
            "  let fail = 1",
            "end",
        ]
    else:
        lines += [
            "if lighth > 0.3 * rail | tail < 1.2",
            f'  echo "error: {name} is not in the heavy range"',
            "  let fail = 1",
            "end",
        ]
    if replica:
        lines += [
            "let offset = (v(reptail) - v(xldo.xcore.tail)) * 1e3",
            f'echo "replica_{name}_mv = $&offset"',
            "if abs(offset) > 10",
            f'  echo "error: {name} replica tail is $&offset mV off the core tail"',
            "  let fail = 1",
            "end",
        ]
    return lines + ["if fail > 0", "  quit 1", "end"]


def case_deck(mode, name, light, load, state):
    lines = [f".nodeset v({node})={value:.9g}" for node, value in state.items()]
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_vecnames",
        "set wr_singlescale",
        f"alterparam lightrange = {light}",
        f"alterparam rload = {load}",
        "alterparam poweron = 0",
    ]
    if mode == "break":
        lines += [
            "alterparam closed = 0",
            *(f"alterparam {key} = {value:.9g}" for key, value in replica_levels(state, name).items()),
            "reset",
            "op",
            *checks(name, light, replica=True),

            # the light range's dominant pole sits near 1 Hz, so the sweep starts well below it
            "ac dec 100 10m 1G",
            "let t = -v(fb) / v(fbin)",
            f"wrdata loop_{name}.txt t",
        ]
    else:
        lines += [
            "reset",
            "op",
            *checks(name, light, replica=False),
            "ac dec 100 10m 1G",
            "let tv = -v(fb) / v(fbin)",
            f"wrdata voltage_{name}.txt tv",
            "alterparam by_current = 1",
            "reset",
            "ac dec 100 10m 1G",
            "let into_fbin = -i(vprobe)",
            "let ti = (1 - into_fbin) / into_fbin",
            f"wrdata current_{name}.txt ti",
        ]
    lines += ["quit 0", ".endc", ".end"]
    return preamble(f"loop: {name} at the point between fb and fbin", mode) + "\n".join(lines) + "\n"


def simulate(folder, stem, text):
    return spicerun.run(folder, stem, text, BenchError)


def main(argv):
    mode = argv[1] if len(argv) > 1 else "break"
    if mode not in ("break", "injection") or len(argv) > 2:
        print("usage: loop.py [break|injection]", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        simulate(folder, "powerup", powerup_deck(mode))
        for name, light, load in CASES:
            state = read_state(folder / f"state_{name}.txt")
            output = simulate(folder, f"{mode}_{name}", case_deck(mode, name, light, load, state))

            # newton must start from the powered-up state; the transient fallback would settle the open loop
            if mode == "break" and "Transient op" in output:
                raise BenchError(f"{name}: the open loop's operating point needed the transient fallback")
            for line in output.splitlines():
                if re.match(rf"(lighth|tail|replica)_{name}_\w+ = ", line):
                    print(line)
    except BenchError as error:
        print(f"error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
