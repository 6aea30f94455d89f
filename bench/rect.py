"""Rail of the rectifier into LOAD (an ngspice value such as 40u) at -6 dBm available."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from rhorail import rectrail, spicerun  # noqa: E402
from rhorail.rectrail import RailError  # noqa: E402


def deck(title, preset, load):
    # storage and stage taps in equal quarters; the phase nodes and coupling capacitors take
    # their levels from the operating point and settle within 100 ns
    taps = " ".join(f"v(xcopy.xr.out{tap})={preset * tap / 4:.6f}" for tap in (1, 2, 3))
    lines = [
        title,
        f'.include "{os.environ["SIGNOFF_HEADER"]}"',
        f'.include "{os.environ["SIGNOFF_NETLIST"]}"',
        f'.include "{ROOT}/spice/match915.sp"',
        f'.include "{ROOT}/bench/rect.sp"',
        f".param load={load}",
        "xcopy srcp srcn rail railcopy",
        f".ic v(rail)={preset:.6f} {taps}",
        ".control",
        "set num_threads=1",
        "save v(rail)",
        "tran 34p 2u 0 34p",
        "let tlast = time[length(time) - 1]",
        "if tlast < 2u - 1n",
        '  echo "error: transient stopped at $&tlast s"',
        "  quit 1",
        "end",
    ]

    # the first microsecond is discarded; the slope comes from the means of the halves of the second
    for name, start, stop in (("mean", "1u", "2u"), ("early", "1u", "1.5u"), ("late", "1.5u", "2u")):
        lines += [
            f"let {name} = -1e30",
            f"meas tran {name} avg v(rail) from={start} to={stop}",
            f"if {name} < -1e29",
            f'  echo "error: measure {name} failed"',
            "  quit 1",
            "end",
        ]
    lines += [
        "let slope = (late - early) / 0.5u",
        f'echo "preset_1 = {preset:.6f}"',
        'echo "mean_1 = $&mean"',
        'echo "slope_1 = $&slope"',
        "quit 0",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate(folder, number, presets, load):
    """One run a preset, since a run with several copies takes longer than the runs of each alone."""
    points = []
    for index, preset in enumerate(presets, 1):
        stem = f"pass{number}_{index}"
        text = spicerun.run(folder, stem, deck(f"rect: pass {number}, preset {preset:.4f} V into {load}", preset, load),
                            RailError)
        point = rectrail.read_points(text, 1)[0]
        print(f"pass {number}: preset {point.preset_v:.4f} V, mean {point.mean_v:.5f} V, slope {point.slope_vps:+.4g} V/s")
        points.append(point)
    return points


def main(argv):
    if len(argv) != 2:
        print("usage: rect.py LOAD", file=sys.stderr)
        return 2
    load = argv[1]
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        value, points = rectrail.search(lambda number, presets: simulate(folder, number, presets, load))
        low, high = rectrail.bracket(points)
    except RailError as error:
        print(f"error: {error}")
        return 1
    print(f"bracket: {low.mean_v:.5f} V at {low.slope_vps:+.4g} V/s, {high.mean_v:.5f} V at {high.slope_vps:+.4g} V/s")
    print(f"vrect_{load} = {value:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
