from dataclasses import replace

import numpy as np
import pytest

from model.acquire import Release, acquire
from model.curve import TuningCurve
from model.loop import design_point
from tools.spice import SimulationError

PERIOD = 10e-9
# lock rises at the end of the fifth window: one to prime, four exact
FIRST_LOCK = (5 * 64 - 0.5) * PERIOD


def linear_loop(mismatch=0.0):
    loop = design_point()
    return replace(loop, ip_up=loop.ip * (1 + mismatch), ip_dn=loop.ip * (1 - mismatch),
                   ii_up=loop.ii * (1 + mismatch), ii_dn=loop.ii * (1 - mismatch), overlap=150e-12)


def linear_curve(slope=100e6, centre=700e6):
    vint = np.arange(0.4, 1.401, 0.05)
    return TuningCurve(11, tuple(vint), tuple(centre + slope * (vint - 0.9)), 0.9,
                       (0.4, 1.4), (100e6, 100e6))


def test_loop_in_lock_locks_after_five_windows():
    result = acquire(linear_loop(), linear_curve(), 0.9, 7, np.zeros(4000, int), Release(0.9, 0.0, 1.0))
    assert result.lock_s == pytest.approx(FIRST_LOCK)
    assert result.counts[1:5] == [64, 64, 64, 64]


@pytest.mark.parametrize("start", [0.5, 1.3])
def test_frequency_error_delays_lock_and_is_pulled_in(start):
    result = acquire(linear_loop(), linear_curve(), 0.9, 7, np.zeros(4000, int), Release(start, 0.0, 0.5))
    assert result.lock_s > FIRST_LOCK
    assert abs(result.vint[-1] - 0.9) < 0.05 * abs(start - 0.9)
    # the first windows slip in the direction of the starting error
    assert (result.counts[1] < 64) == (start < 0.9)


def test_open_loop_counts_the_free_running_ring():
    loop = replace(linear_loop(), ip_up=0.0, ip_dn=0.0, ii_up=0.0, ii_dn=0.0)
    result = acquire(loop, linear_curve(), 0.9, 7, np.zeros(4000, int), Release(0.95, 0.0, 0.5),
                     limit_s=8e-6)
    assert result.lock_s is None
    # 705 MHz against 700 MHz: 64.457 edges a window
    assert np.mean(result.counts[1:]) == pytest.approx(64 * 705 / 700, abs=0.1)
    assert np.all(result.freq == pytest.approx(705e6))


def test_swapped_pumps_never_lock():
    loop = replace(linear_loop(), ip_up=-40e-6, ip_dn=-40e-6, ii_up=-2e-6, ii_dn=-2e-6)
    with pytest.raises(SimulationError):
        acquire(loop, linear_curve(), 0.9, 7, np.zeros(4000, int), Release(0.95, 0.0, 0.5))


def test_release_off_the_curve_fails():
    with pytest.raises(SimulationError):
        acquire(linear_loop(), linear_curve(), 0.9, 7, np.zeros(4000, int), Release(1.6, 0.0, 0.5))


def test_short_modulator_sequence_fails():
    with pytest.raises(SimulationError):
        acquire(linear_loop(), linear_curve(), 0.9, 7, np.zeros(10, int), Release(0.9, 0.0, 0.5))
