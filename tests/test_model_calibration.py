import math

import pytest

from model import sequence
from model.calibration import (CROSSOVER, codes, design_difference, possible_differences, scaled_code, settling_loss,
                               step_left, window_counts, window_means)

F_REF = 100e6
# the sequencer's GAIN_TARGET: code 5 times the design difference a unit ratio, in 1/2048, over 127
GAIN_TARGET = 330


def test_window_count_at_divide_by_four():
    assert window_counts(700e6, 256, F_REF) == pytest.approx(448)
    assert window_counts(1.65e9, 128, F_REF) == pytest.approx(528)


def encoded_target(counts):
    """GAIN_TARGET that the model's crossover gives for the sequencer's code and windows."""
    window = counts["gain_windows"] * counts["gain_window"]
    return counts["cal_code"] * design_difference(1, window, F_REF) * 2048 / 127


def test_gain_target_is_the_design_point():
    counts = {"cal_code": 5, "gain_windows": 2, "gain_window": 128}
    assert encoded_target(counts) == pytest.approx(GAIN_TARGET, abs=0.5)


def test_sequencer_aims_at_the_model_crossover():
    counts = sequence.counts()
    assert encoded_target(counts) == pytest.approx(counts["gain_target"], abs=0.5)
    # a target 10 % high, or windows a cycle short, would not agree
    assert abs(encoded_target(counts) - 1.1 * counts["gain_target"]) > 0.5
    assert abs(encoded_target(dict(counts, gain_window=127)) - counts["gain_target"]) > 0.5


@pytest.mark.parametrize("ratio", [6, 7, 8])
def test_design_point_keeps_code_five(ratio):
    swing = ratio * CROSSOVER
    up = window_counts(700e6 + swing, 256, F_REF)
    dn = window_counts(700e6 - swing, 256, F_REF)
    assert up - dn == pytest.approx(design_difference(ratio, 256, F_REF))
    assert scaled_code(round(up - dn), 127 * ratio, GAIN_TARGET) == 5


@pytest.mark.parametrize("gain, code", [(1.6, 3), (2.2, 2), (0.5, 10), (0.36, 14), (0.7, 7)])
def test_code_scales_inversely_with_the_gain(gain, code):
    difference = round(gain * design_difference(7, 256, F_REF))
    assert scaled_code(difference, 127 * 7, GAIN_TARGET) == code


def test_code_follows_the_ratio():
    # 29 counts is the design point at N = 7
    assert scaled_code(29, 127 * 7, GAIN_TARGET) == 5
    assert scaled_code(29, 127 * 8, GAIN_TARGET) == 6
    assert scaled_code(29, 127 * 6, GAIN_TARGET) == 4
    assert scaled_code(29, 127 * 7 + 126, GAIN_TARGET) == 6


def test_code_rounds_half_up_like_the_sequencer():
    # 330 * 889 / 2048 = 143.25, so 143.25 / d crosses k + 1/2 at d = 143.25 / (k + 1/2)
    assert scaled_code(40, 889, GAIN_TARGET) == 4
    assert scaled_code(41, 889, GAIN_TARGET) == 3
    assert scaled_code(31, 889, GAIN_TARGET) == 5
    assert scaled_code(32, 889, GAIN_TARGET) == 4


def test_code_out_of_range_is_a_failure():
    assert scaled_code(8, 889, GAIN_TARGET) is None
    assert scaled_code(400, 889, GAIN_TARGET) is None
    assert scaled_code(0, 889, GAIN_TARGET) is None
    assert scaled_code(-34, 889, GAIN_TARGET) is None
    assert scaled_code(11, 1016, GAIN_TARGET) == 15
    # a rounded 16 is taken as 15, a rounded 18 fails
    assert scaled_code(10, 1016, GAIN_TARGET) == 15
    assert scaled_code(9, 1016, GAIN_TARGET) is None
    assert scaled_code(286, 889, GAIN_TARGET) == 1
    assert scaled_code(287, 889, GAIN_TARGET) is None


def test_quantised_differences():
    assert possible_differences(50.3, 16.6) == [33, 34, 35]
    assert possible_differences(50.0, 16.0) == [34]
    assert possible_differences(16.6, 50.3) == [-35, -34, -33]


def test_codes_cover_the_quantisation():
    assert codes(50.5, 17.0, 889, GAIN_TARGET) == [4]
    assert codes(200.4, 181.7, 889, GAIN_TARGET) == [7, 8]
    assert codes(50.5, 39.6, 889, GAIN_TARGET) == [12, 13, 14]
    assert codes(50.5, 41.6, 889, GAIN_TARGET) == [None, 14, 15]


def test_settling_of_two_poles():
    w_p, w_3 = 2 * math.pi * 3.6e6, 2 * math.pi * 9e6
    assert settling_loss(w_p, w_3, 0) == pytest.approx(1 / w_p + 1 / w_3)
    assert settling_loss(w_p, w_3, 5e-6) == pytest.approx(0, abs=1e-15)
    assert settling_loss(w_3, w_p, 0) == pytest.approx(1 / w_p + 1 / w_3)
    assert step_left(w_p, w_3, 0) == pytest.approx(1)
    assert step_left(w_p, w_3, 1e-6) == pytest.approx(0, abs=1e-8)
    # the area under what is left is the settling loss
    times = [k * 1e-10 for k in range(20000)]
    area = sum(step_left(w_p, w_3, t) for t in times) * 1e-10
    assert area == pytest.approx(settling_loss(w_p, w_3, 0), rel=0.01)


def test_settling_lowers_the_difference():
    w_p, w_3 = 2 * math.pi * 3.6e6, 2 * math.pi * 9e6
    up, dn = window_means(750e6, 650e6, 700e6, 256, F_REF, w_p, w_3, 0.0)
    loss = (1 / w_p + 1 / w_3) * F_REF / 256
    assert up == pytest.approx(window_counts(750e6 - 50e6 * loss, 256, F_REF))
    assert dn == pytest.approx(window_counts(650e6 + 100e6 * loss, 256, F_REF))
    settled = window_means(750e6, 650e6, 700e6, 256, F_REF, w_p, w_3, 10e-6)
    assert settled == pytest.approx((480, 416))
