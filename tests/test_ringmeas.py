import numpy as np
import pytest

from tools import ringmeas
from tools.ringmeas import Band, MeasureError


def clock(frequency, delay=0.0, cycles=20, steps=50, jitter=0.3, seed=1):
    # uneven time steps, as a simulator writes them
    random = np.random.default_rng(seed)
    count = cycles * steps
    spacing = (1.0 + jitter * (random.random(count) - 0.5)) / (steps * frequency)
    time = np.concatenate([[0.0], np.cumsum(spacing)])
    wave = 0.9 + 0.9 * np.tanh(4.0 * np.sin(2 * np.pi * frequency * (time - delay)))
    return time, wave


# frequency

def test_frequency_of_a_known_clock():
    time, wave = clock(700e6)
    value = ringmeas.frequency(time, wave, 0.9, 0.0, time[-1])
    assert value == pytest.approx(700e6, rel=1e-3)


def test_frequency_of_an_uneven_duty_cycle():
    time = np.linspace(0.0, 40e-9, 20001)
    wave = np.where((time * 350e6) % 1.0 < 0.3, 1.8, 0.0)
    value = ringmeas.frequency(time, wave, 0.9, 0.0, time[-1])
    assert value == pytest.approx(350e6, rel=1e-3)


def test_frequency_in_a_window():
    time = np.linspace(0.0, 40e-9, 40001)
    fast = np.sin(2 * np.pi * 1.2e9 * time)
    slow = np.sin(2 * np.pi * 600e6 * time)
    wave = 0.9 + 0.9 * np.where(time < time[-1] / 2, fast, slow)
    second = ringmeas.frequency(time, wave, 0.9, 0.6 * time[-1], time[-1])
    assert second == pytest.approx(600e6, rel=1e-3)


def test_too_few_cycles_fail():
    time, wave = clock(700e6, cycles=4)
    with pytest.raises(ringmeas.TooFewCycles):
        ringmeas.frequency(time, wave, 0.9, 0.0, time[-1])


def test_flat_wave_fails():
    time = np.linspace(0, 10e-9, 500)
    with pytest.raises(ringmeas.TooFewCycles):
        ringmeas.frequency(time, np.full_like(time, 1.8), 0.9, 0.0, time[-1])


# phase lag

def test_lag_of_the_next_phase():
    period = 1 / 700e6
    time, first = clock(700e6)
    _, second = clock(700e6, delay=period / 8)
    lag = ringmeas.lag_fraction(time, first, second, 0.9, 2 * period, time[-1])
    assert lag == pytest.approx(0.125, abs=0.005)


def test_lag_of_swapped_phases():
    period = 1 / 700e6
    time, first = clock(700e6)
    _, second = clock(700e6, delay=period / 8)
    lag = ringmeas.lag_fraction(time, second, first, 0.9, 2 * period, time[-1])
    assert lag == pytest.approx(0.875, abs=0.005)


# band plan

SLOW_GAP = [Band(0, 560.0, 640.0), Band(1, 600.0, 690.0), Band(2, 680.0, 780.0), Band(3, 750.0, 860.0)]


def test_coverage():
    assert ringmeas.coverage(SLOW_GAP) == (560.0, 860.0)
    assert ringmeas.coverage(SLOW_GAP[::-1]) == (560.0, 860.0)


def test_overlap_of_unequal_bands_in_both_orders():
    expected = 100 * (690.0 - 680.0) / 685.0
    assert ringmeas.overlap_min(SLOW_GAP) == pytest.approx(expected)
    assert ringmeas.overlap_min(SLOW_GAP[::-1]) == pytest.approx(expected)
    swapped = [Band(0, 560.0, 640.0), Band(1, 630.0, 690.0), Band(2, 686.0, 780.0), Band(3, 720.0, 860.0)]
    assert ringmeas.overlap_min(swapped) == pytest.approx(100 * 4.0 / 688.0)
    assert ringmeas.overlap_min(swapped[::-1]) == pytest.approx(100 * 4.0 / 688.0)


def test_gap_is_negative():
    bands = [Band(0, 500.0, 650.0), Band(1, 660.0, 760.0), Band(2, 740.0, 900.0)]
    assert ringmeas.overlap_min(bands) == pytest.approx(-100 * 10.0 / 655.0)


def test_junctions_outside_the_span_are_ignored():
    bands = [Band(0, 400.0, 500.0), Band(1, 520.0, 700.0), Band(2, 650.0, 900.0), Band(3, 950.0, 1100.0)]
    assert ringmeas.overlap_min(bands) == pytest.approx(100 * 50.0 / 675.0)


def test_band_that_is_not_faster_fails_the_overlap():
    bands = [Band(0, 600.0, 700.0), Band(1, 580.0, 690.0), Band(2, 680.0, 800.0)]
    assert ringmeas.overlap_min(bands) == -100.0


def test_missing_band_fails():
    with pytest.raises(MeasureError):
        ringmeas.overlaps([Band(0, 560.0, 640.0), Band(2, 600.0, 700.0)])


def test_no_junction_in_span_fails():
    with pytest.raises(MeasureError):
        ringmeas.overlap_min([Band(0, 100.0, 200.0), Band(1, 190.0, 300.0)])


# wide span of the drawn block

WIDE = [Band(0, 540.0, 640.0), Band(1, 610.0, 720.0), Band(2, 700.0, 790.0), Band(3, 760.0, 880.0)]


def test_wide_overlap_of_unequal_junctions_in_both_orders():
    expected = 100 * (720.0 - 700.0) / 710.0
    assert ringmeas.wide_overlap(WIDE) == pytest.approx(expected)
    assert ringmeas.wide_overlap(WIDE[::-1]) == pytest.approx(expected)
    other = [Band(0, 540.0, 640.0), Band(1, 632.0, 720.0), Band(2, 690.0, 790.0), Band(3, 760.0, 880.0)]
    assert ringmeas.wide_overlap(other) == pytest.approx(100 * 8.0 / 636.0)
    assert ringmeas.wide_overlap(other[::-1]) == pytest.approx(100 * 8.0 / 636.0)


def test_wide_overlap_judges_junctions_beyond_the_narrow_span():
    # the 590 MHz and 820 MHz junctions lie outside 600 to 800 MHz but inside 570 to 840 MHz
    bands = [Band(0, 500.0, 592.0), Band(1, 588.0, 700.0), Band(2, 660.0, 822.0), Band(3, 818.0, 900.0)]
    assert ringmeas.overlap_min(bands) == pytest.approx(100 * 40.0 / 680.0)
    assert ringmeas.wide_overlap(bands) == pytest.approx(100 * 4.0 / 820.0)


def test_wide_overlap_of_a_gap_is_negative():
    bands = [Band(0, 540.0, 640.0), Band(1, 650.0, 760.0), Band(2, 740.0, 880.0)]
    assert ringmeas.wide_overlap(bands) == pytest.approx(-100 * 10.0 / 645.0)


def test_wide_overlap_of_a_span_not_reached():
    short_top = [Band(0, 540.0, 640.0), Band(1, 610.0, 720.0), Band(2, 700.0, 830.0)]
    assert ringmeas.wide_overlap(short_top) == pytest.approx(-100 * 10.0 / 840.0)
    short_bottom = [Band(0, 582.0, 640.0), Band(1, 610.0, 720.0), Band(2, 700.0, 880.0)]
    assert ringmeas.wide_overlap(short_bottom) == pytest.approx(-100 * 12.0 / 570.0)
    assert ringmeas.wide_overlap(short_bottom[::-1]) == pytest.approx(-100 * 12.0 / 570.0)


def test_wide_overlap_of_garbled_bands_fails():
    with pytest.raises(MeasureError):
        ringmeas.wide_overlap([])
    with pytest.raises(MeasureError):
        ringmeas.wide_overlap([Band(0, 540.0, 640.0), Band(2, 600.0, 880.0)])
    with pytest.raises(MeasureError):
        ringmeas.wide_overlap([Band(0, 540.0, 640.0), Band(1, 720.0, 610.0), Band(2, 700.0, 880.0)])
    with pytest.raises(MeasureError):
        ringmeas.wide_overlap([Band(0, 540.0, 640.0), Band(0, 610.0, 720.0)])


def test_gains():
    points = [ringmeas.Point(0.9, 0.9, f, 0.125, 1e-3) for f in (700e6, 706e6, 694e6, 705e6, 695e6)]
    centre, integral, proportional = ringmeas.gains_from(points, 0.05)
    assert centre == 700e6
    assert integral == pytest.approx(120e6)
    assert proportional == pytest.approx(100e6)


# settling

def test_settled_from_a_clock_that_steps():
    time = np.linspace(0.0, 200e-9, 400001)
    phase = np.where(time < 80e-9, 600e6 * time, 600e6 * 80e-9 + 700e6 * (time - 80e-9))
    wave = 0.9 + 0.9 * np.sin(2 * np.pi * phase)
    settled = ringmeas.settled_from(time, wave, 0.9, 700e6, 0.01)
    assert 70e-9 < settled < 82e-9
    assert ringmeas.settled_from(time, wave, 0.9, 600e6, 0.01) is None


def test_settled_from_a_flat_wave_is_none():
    time = np.linspace(0.0, 50e-9, 5001)
    assert ringmeas.settled_from(time, np.full_like(time, 0.9), 0.9, 700e6, 0.01) is None


def test_ripple_on_an_edge_counts_once():
    time = np.linspace(0.0, 40e-9, 40001)
    wave = 0.9 + 0.9 * np.sin(2 * np.pi * 500e6 * time) + 0.1 * np.sin(2 * np.pi * 20e9 * time)
    value = ringmeas.frequency(time, wave, 0.9, 0.0, time[-1])
    assert value == pytest.approx(500e6, rel=2e-3)


def chirp(drift_ppm, duration=2e-6, frequency=700e6):
    # frequency rises linearly by drift_ppm over the run
    time = np.linspace(0.0, duration, 2_000_001)
    phase = frequency * (time + 0.5 * drift_ppm * 1e-6 * time ** 2 / duration)
    return time, 0.9 + 0.9 * np.sin(2 * np.pi * phase)


def test_drift_of_a_known_chirp():
    time, wave = chirp(200.0)
    ppm, first, last = ringmeas.drift_ppm(time, wave, 0.9, 0.5e-6, 150)
    # the windows centre near 0.6 and 1.9 us
    assert ppm == pytest.approx(200.0 * 1.3 / 2.0, rel=0.05)
    assert last > first


def test_drift_is_a_magnitude_either_way():
    time, wave = chirp(-200.0)
    ppm, first, last = ringmeas.drift_ppm(time, wave, 0.9, 0.5e-6, 150)
    assert ppm == pytest.approx(130.0, rel=0.05)
    assert last < first


def test_drift_without_cycles_fails():
    time, wave = chirp(0.0, duration=0.6e-6)
    with pytest.raises(MeasureError):
        ringmeas.drift_ppm(time, wave, 0.9, 0.5e-6, 150)


# tuning curves

def test_curve_of_a_flat_bottom_places_the_lock_point():
    vint = [0.40, 0.45, 0.50, 0.55, 0.60, 0.70, 0.80, 0.90, 1.00]
    # flat within 20 ppm scatter up to 0.5 V, then 200 MHz/V
    freq = [638.526e6, 638.518e6, 638.530e6] + [638.53e6 + 200e6 * (v - 0.5) for v in vint[3:]]
    curve = ringmeas.curve_from(3, vint, freq, 0.945, [0.4, 1.0], [220e6, 150e6])
    assert 0.45 not in curve.vint
    assert curve.lock(700e6) == pytest.approx(0.5 + 61.47e6 / 200e6, abs=2e-3)
    assert curve.ki(0.8) == pytest.approx(200e6, rel=0.02)


def test_curve_that_falls_fails():
    vint = [0.4, 0.5, 0.6, 0.7]
    freq = [650e6, 660e6, 655e6, 670e6]
    with pytest.raises(MeasureError):
        ringmeas.curve_from(3, vint, freq, 0.9, [0.5], [150e6])


# choices and ranges

def test_nearest_band():
    assert ringmeas.nearest({10: 640e6, 11: 705e6, 12: 770e6}, 700e6) == 11
    assert ringmeas.nearest({12: 770e6, 11: 705e6, 10: 640e6}, 740e6) == 12
    with pytest.raises(MeasureError):
        ringmeas.nearest({}, 700e6)


def test_widest_range_within_a_ratio():
    vint = [0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0]
    gains = [10.0, 110.0, 140.0, 160.0, 150.0, 120.0, 90.0]
    assert ringmeas.widest_within(vint, gains, 1.5) == (0.5, 0.9)
    assert ringmeas.widest_within(vint[::-1], gains[::-1], 1.5) == (0.5, 0.9)
    flat_start = [0.0, -1.0, 140.0, 160.0, 150.0, 120.0, 90.0]
    assert ringmeas.widest_within(vint, flat_start, 1.5) == (0.6, 0.9)
    with pytest.raises(MeasureError):
        ringmeas.widest_within(vint, [0.0] * 7, 1.5)


def test_grid_holds_both_ends():
    points = ringmeas.grid(0.4, 1.4, 0.05)
    assert points[0] == 0.4 and points[-1] == pytest.approx(1.4)
    assert len(points) == 21
    with pytest.raises(MeasureError):
        ringmeas.grid(1.4, 0.4, 0.05)


# runs

def test_missing_header_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(MeasureError):
        ringmeas.measure(8, [(0.9, 0.9)], str(tmp_path), netlist=str(tmp_path), vdd=1.8)


def test_schedule_windows_hold_enough_cycles():
    steps = ringmeas.schedule(3, 500e6)
    for begin, open_at, stop in steps:
        assert begin < open_at < stop
        assert (stop - open_at) * 500e6 == pytest.approx(ringmeas.WINDOW_CYCLES)
    assert steps[1][0] == steps[0][2]


def test_schedule_with_short_windows():
    long = ringmeas.schedule(3, 500e6)
    short = ringmeas.schedule(3, 500e6, window_cycles=3)
    for begin, open_at, stop in short:
        assert (stop - open_at) * 500e6 == pytest.approx(3)
    assert short[0][1] == pytest.approx(long[0][1])
    assert short[-1][2] * 500e6 == pytest.approx(ringmeas.START_CYCLES + 3 * (ringmeas.SETTLE_CYCLES + 3))


def test_deck_sets_the_band_bits():
    steps = ringmeas.schedule(1, 500e6)
    text = ringmeas.deck("h.spice", "n.spice", 11, [(0.9, 0.9)], 1.8, steps, 20e-12)
    assert "vb0 b0 0 1.8" in text and "vb1 b1 0 1.8" in text
    assert "vb2 b2 0 0" in text and "vb3 b3 0 1.8" in text
    with pytest.raises(MeasureError):
        ringmeas.deck("h.spice", "n.spice", 16, [(0.9, 0.9)], 1.8, steps, 20e-12)
