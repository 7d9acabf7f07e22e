import math

import numpy as np
import pytest

from model.curve import TuningCurve, placement_error
from tools.spice import SimulationError


def knee(v):
    # weak below 0.6 V, strong above, like a starved ring's integral port
    return 650e6 + 250e6 * 0.1 * math.log1p(math.exp((v - 0.75) / 0.1)) - 20e6 * (v - 0.75) ** 2


def knee_slope(v):
    return 250e6 / (1 + math.exp(-(v - 0.75) / 0.1)) - 40e6 * (v - 0.75)


def sampled(step=0.05, kp=(200e6, 180e6, 120e6)):
    vint = np.arange(0.4, 1.4 + step / 2, step)
    return TuningCurve(11, tuple(vint), tuple(knee(v) for v in vint), 0.9, (0.4, 0.9, 1.4), kp)


@pytest.mark.parametrize("target", [652e6, 660e6, 700e6, 760e6, 800e6])
def test_lock_point_on_a_known_curve(target):
    curve = sampled()
    true = next(v for v in np.arange(0.4, 1.4, 1e-6) if knee(v) >= target)
    vint = curve.lock(target)
    assert vint == pytest.approx(true, abs=0.002)
    assert curve.ki(vint) == pytest.approx(knee_slope(true), rel=0.02)
    assert curve.frequency(vint) == pytest.approx(target, rel=1e-9)


def test_lock_point_outside_the_curve():
    curve = sampled()
    assert curve.lock(curve.low - 1e6) is None
    assert curve.lock(curve.high + 1e6) is None


def test_kp_between_its_points():
    curve = sampled()
    assert curve.kp_at(0.65) == pytest.approx(190e6)
    assert curve.kp_at(1.15) == pytest.approx(150e6)
    assert curve.kp_at(0.2) == pytest.approx(200e6)


def test_vprop_offset_moves_the_lock_point():
    curve = sampled()
    base = curve.lock(720e6)
    raised = curve.lock(720e6, vprop=0.91)
    # 10 mV more on vprop adds K_P * 10 mV, which vint gives back along K_I
    assert base - raised == pytest.approx(curve.kp_at(base) * 0.01 / curve.ki(base), rel=0.05)


def test_placement_check_grows_with_spacing():
    fine = placement_error(sampled(0.05), np.arange(655e6, 800e6, 5e6))
    coarse = placement_error(sampled(0.1), np.arange(655e6, 800e6, 5e6))
    assert 0 < fine < coarse


@pytest.mark.parametrize("freq", [(700e6, 690e6, 710e6), (700e6, 700e6, 710e6), (700e6, math.nan, 710e6)])
def test_curve_refuses_bad_points(freq):
    with pytest.raises(SimulationError):
        TuningCurve(3, (0.4, 0.9, 1.4), freq, 0.9, (0.9,), (150e6,))


def test_curve_refuses_short_or_bad_kp():
    with pytest.raises(SimulationError):
        TuningCurve(3, (0.4, 0.9), (600e6, 700e6), 0.9, (0.9,), (150e6,))
    with pytest.raises(SimulationError):
        TuningCurve(3, (0.4, 0.9, 1.4), (600e6, 700e6, 750e6), 0.9, (0.9,), (-150e6,))
    with pytest.raises(SimulationError):
        TuningCurve(3, (0.4, 0.9, 1.4), (600e6, 700e6, 750e6), 0.9, (), ())
    with pytest.raises(SimulationError):
        sampled().frequency(1.5)
