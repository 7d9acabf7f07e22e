import argparse
import os
import shutil
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from tools import ringmeas  # noqa: E402

# a 1 % longer time step moves every window against the ring's edges, so the spread of the
# two readings is the numerical noise of the measurement
STEP_CHANGE = 1.01


def run(folder, band, points, vdd, slow, fast, windows, name):
    options = {"header": os.path.join(folder, "header.spice"), "netlist": os.path.join(folder, "cells.spice"),
               "vdd": vdd, "slow": slow, "fast": fast, "window_cycles": windows}
    work = os.path.join(folder, "windows")
    os.makedirs(work, exist_ok=True)
    shutil.copy(os.path.join(folder, ".spiceinit"), work)
    return [point.frequency for point in ringmeas.measure(band, points, work, name=name, **options)]


def main():
    parser = argparse.ArgumentParser(description="band runs of one band read with two window lengths")
    parser.add_argument("folder", help="run folder of the ring bench at one corner (header.spice, cells.spice)")
    parser.add_argument("band", type=int)
    parser.add_argument("vdd", type=float)
    parser.add_argument("--windows", type=int, nargs=2, default=(8, ringmeas.WINDOW_CYCLES))
    args = parser.parse_args()

    middle = args.vdd / 2
    sweep = [(args.vdd - ringmeas.CONTROL_MARGIN, middle), (middle, middle), (ringmeas.CONTROL_MARGIN, middle)]
    gain = ringmeas.gain_points(middle, middle, 0.05)
    long, short = args.windows
    readings = {}
    for kind, points in (("sweep", sweep), ("gains", gain)):
        first = run(args.folder, args.band, points, args.vdd, 300e6, 1.5e9, 2, f"{kind}_probe")
        slow, fast = 0.85 * min(first), 1.15 * max(first)
        for windows in (long, short):
            for scale in (1.0, STEP_CHANGE):
                readings[kind, windows, scale] = run(args.folder, args.band, points, args.vdd, slow, fast / scale,
                                                     windows, f"{kind}_w{windows}_s{scale:g}")

    for kind, points in (("sweep", sweep), ("gains", gain)):
        reference = readings[kind, long, 1.0]
        for key in ((kind, long, STEP_CHANGE), (kind, short, 1.0), (kind, short, STEP_CHANGE)):
            change = [1e6 * (value / base - 1) for value, base in zip(readings[key], reference)]
            print(f"{kind} {key[1]} cycles, step x{key[2]:g}: largest change {max(map(abs, change)):.1f} ppm "
                  f"(" + ", ".join(f"{value:+.1f}" for value in change) + ")")
        if kind == "gains":
            for windows in (long, short):
                for scale in (1.0, STEP_CHANGE):
                    _, k_int, k_prop = ringmeas.gains_from(
                        [ringmeas.Point(v, p, f, 0, 0) for (v, p), f in zip(gain, readings[kind, windows, scale])],
                        0.05)
                    print(f"gains {windows} cycles, step x{scale:g}: f {readings[kind, windows, scale][0] / 1e6:.4f} MHz, "
                          f"K_I {k_int / 1e6:.2f} MHz/V, K_P {k_prop / 1e6:.2f} MHz/V")


if __name__ == "__main__":
    main()
