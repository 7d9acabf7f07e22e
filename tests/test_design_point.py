import csv
import math

from model import calibration
from model.loop import design_point, figures
from tools import design_point as tool

F_REF = 100e6
TARGET = 700e6


def write(path, header, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)


def run_folder(folder, ii_scale=1.0):
    """A model bench folder of one lock point at the architecture's design point (code 5)."""
    loop = design_point(f_c=0.56e6)
    ii = ii_scale * loop.ii
    write(folder / "model_blocks.csv", ["quantity", "value"],
          [["ip_up", loop.ip], ["ip_dn", loop.ip], ["ii_up", ii], ["ii_dn", ii], ["rp", loop.rp],
           ["cp_loop", loop.cp], ["r3", loop.r3], ["c3_loop", loop.c3], ["ci", loop.ci]])
    write(folder / "model_loops.csv", ["band", "target_hz", "vint", "kp_hz_per_v", "ki_hz_per_v", "code"],
          [[9, TARGET, 0.9, loop.kp, loop.ki, 5]])
    swing = loop.kp * loop.ip * loop.rp
    up = calibration.window_counts(TARGET + swing, 256, F_REF)
    dn = calibration.window_counts(TARGET - swing, 256, F_REF)
    write(folder / "model_calibration.csv", ["band", "target_hz", "count_up", "count_dn"], [[9, TARGET, up, dn]])
    return loop


def test_loop_at_the_measured_code_is_the_design_loop(tmp_path):
    loop = run_folder(tmp_path)
    found, points, counts = tool.read_run(tmp_path)
    rebuilt = tool.loop_at(found, points[("9", str(TARGET))], 5)
    assert figures(rebuilt) == figures(loop)


def test_a_designed_loop_has_a_window_and_a_strong_integral_path_none(tmp_path):
    run_folder(tmp_path)
    found, points, counts = tool.read_run(tmp_path)
    window = tool.target_window(found, points[("9", str(TARGET))], *counts[("9", str(TARGET))])
    assert window is not None and window[0] < window[1]
    # code 5 of the design point must lie inside: 5 x (the design difference) in the sequencer's units
    difference = 2 * (2 * math.pi * 0.56e6) * 7 * 256 / (4 * F_REF)
    encoded = 5 * difference * 2048 / 889
    assert window[0] <= encoded <= window[1]

    # with five times the integral current no whole code keeps 50 degrees within 1.6 MHz
    strong = tmp_path / "strong"
    strong.mkdir()
    run_folder(strong, ii_scale=5.0)
    found, points, counts = tool.read_run(strong)
    assert tool.target_window(found, points[("9", str(TARGET))], *counts[("9", str(TARGET))]) is None
