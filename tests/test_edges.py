import numpy as np
import pytest

from tools.edges import edges


def square(period, cycles, steps=40, low=0.0, high=1.8, delay=0.0):
    time = np.arange(cycles * steps) * period / steps
    wave = np.where(((time - delay) % period) < period / 2, high, low)
    return time, wave


def test_rising_edges_of_a_square_wave():
    time, wave = square(1e-9, 10, delay=0.3e-9)
    found = edges(time, wave, 0.9)
    assert len(found) == 10
    assert np.allclose(np.diff(found), 1e-9, atol=30e-12)
    assert found[0] == pytest.approx(0.3e-9, abs=30e-12)


def test_falling_edges_lie_half_a_period_from_rising_ones():
    time, wave = square(2e-9, 6)
    rising = edges(time, wave, 0.9)
    falling = edges(time, wave, 0.9, rising=False)
    assert falling[0] == pytest.approx(1e-9, abs=60e-12)
    assert rising[0] == pytest.approx(2e-9, abs=60e-12)


def test_interpolation_on_a_ramp():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    wave = np.array([0.0, 0.0, 2.0, 2.0])
    assert edges(time, wave, 0.5)[0] == pytest.approx(1.25)
    assert edges(time, wave, 1.5)[0] == pytest.approx(1.75)


def test_ripple_counts_once_with_rearm_and_twice_without():
    time = np.arange(8.0)
    wave = np.array([0.0, 0.8, 1.0, 0.85, 1.0, 1.8, 0.0, 1.8])
    assert len(edges(time, wave, 0.9)) == 3
    assert len(edges(time, wave, 0.9, rearm=0.72)) == 2


def test_falling_rearm():
    time = np.arange(7.0)
    wave = np.array([1.8, 1.0, 0.8, 0.95, 0.8, 1.8, 0.0])
    assert len(edges(time, wave, 0.9, rising=False)) == 3
    assert len(edges(time, wave, 0.9, rising=False, rearm=1.08)) == 2


def test_no_edge_in_a_flat_wave():
    assert edges(np.arange(5.0), np.ones(5), 0.9).size == 0


def test_bad_inputs_fail():
    with pytest.raises(ValueError):
        edges(np.arange(5.0), np.ones(4), 0.5)
    with pytest.raises(ValueError):
        edges(np.arange(5.0), np.ones(5), 0.5, rearm=0.7)
