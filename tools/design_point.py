"""Loops of the gain calibration's design point, from model bench run folders.

For every lock point in a run's model_loops.csv, prints the closed-loop bandwidth and
phase margin by the loop formula at I_P codes 2, 3 and 4, the codes that the
calibration can choose at the sequencer's GAIN_TARGET, and the range of GAIN_TARGET in
which every code that the count quantisation can give keeps the loop within the
specification's bandwidth and margin. The last line is the range that every lock point
of every named run allows.

    python3 tools/design_point.py RUN_FOLDER [RUN_FOLDER ...]

A run folder is the model bench's own (spec/model/CORNER under signoff sim's --out).
"""
import argparse
import csv
import os
import sys
from pathlib import Path

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from model import calibration, sequence  # noqa: E402
from model.loop import figures, inside_limits  # noqa: E402
from model.measure import pump_loop, ratio_127  # noqa: E402

SHOWN_CODES = (2, 3, 4)
TARGET_RANGE = range(100, 1000)


def read_rows(path):
    with open(path, newline="") as handle:
        return list(csv.DictReader(handle))


def read_run(folder):
    """Blocks, one row a lock point (band, target) and the mean calibration counts there."""
    folder = Path(folder)
    found = {row["quantity"]: float(row["value"]) for row in read_rows(folder / "model_blocks.csv")}
    counts = {(row["band"], row["target_hz"]): (float(row["count_up"]), float(row["count_dn"]))
              for row in read_rows(folder / "model_calibration.csv")}
    points = {}
    for row in read_rows(folder / "model_loops.csv"):
        points.setdefault((row["band"], row["target_hz"]), row)
    return found, points, counts


def loop_at(found, point, code):
    """The model bench's loop at one lock point and I_P code (model_blocks.csv holds both the
    pumps and the filter)."""
    return pump_loop(found, found, float(point["kp_hz_per_v"]), float(point["ki_hz_per_v"]),
                     float(point["target_hz"]), code)


def target_window(found, point, count_up, count_dn):
    """Lowest and highest GAIN_TARGET at which every code that the calibration can choose is
    allowed, or None; raises if the allowed targets are not one range."""
    ratio = ratio_127(float(point["target_hz"]))
    verdicts = {}

    def fine(target):
        chosen = calibration.codes(count_up, count_dn, ratio, target)
        if None in chosen:
            return False
        for code in chosen:
            if code not in verdicts:
                verdicts[code] = inside_limits(figures(loop_at(found, point, code)))
        return all(verdicts[code] for code in chosen)

    good = [target for target in TARGET_RANGE if fine(target)]
    if not good:
        return None
    if len(good) != good[-1] - good[0] + 1:
        raise ValueError(f"band {point['band']}: the allowed targets are not one range")
    return good[0], good[-1]


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folders", nargs="+")
    args = parser.parse_args()
    target = sequence.counts()["gain_target"]
    low, high = min(TARGET_RANGE), max(TARGET_RANGE)
    for folder in args.folders:
        found, points, counts = read_run(folder)
        for key, point in points.items():
            shown = []
            for code in SHOWN_CODES:
                result = figures(loop_at(found, point, code))
                shown.append(f"{result['bw'] / 1e6:.3f} MHz {result['pm_deg']:.1f} deg")
            chosen = calibration.codes(*counts[key], ratio_127(float(point["target_hz"])), target)
            window = target_window(found, point, *counts[key])
            print(f"{Path(folder).name} band {key[0]} {float(key[1]) / 1e6:.0f} MHz: "
                  + "; ".join(f"code {code} {text}" for code, text in zip(SHOWN_CODES, shown))
                  + f"; codes at {target}: {' '.join('fail' if c is None else str(c) for c in chosen)}"
                  + f"; window {'none' if window is None else f'{window[0]} to {window[1]}'}")
            if window is None:
                low, high = 1, 0
            else:
                low, high = max(low, window[0]), min(high, window[1])
    print("every window holds " + (f"{low} to {high}" if low <= high else "no GAIN_TARGET"))


if __name__ == "__main__":
    main()
