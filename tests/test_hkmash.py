from fractions import Fraction

import numpy as np
import pytest

from tools import hkmash

SAMPLE_WORDS = (1, 37, 64, 126)
# words of the modulator's review case
REVIEW_WORDS = (1, 2, 64, 100)


def register_level(frac, n_cycles):
    s1 = s2 = s3 = 0
    c1 = c2 = c3 = c2_1 = c3_1 = c3_2 = 0
    out = []
    for _ in range(n_cycles):
        total = s1 + frac + c1
        c1, s1 = total >> 7, total & 127
        total = s2 + s1 + c2
        c2, s2 = total >> 7, total & 127
        total = s3 + s2 + c3
        c3, s3 = total >> 7, total & 127
        out.append(c1 + c2 - c2_1 + c3 - 2 * c3_1 + c3_2)
        c2_1, c3_2, c3_1 = c2, c3_1, c3
    return out


def test_hand_worked_f37():
    # cycle  sum1 c1 s1   sum2 c2 s2   sum3 c3 s3   y
    # 0        37  0  37    37  0  37    37  0  37   0
    # 1        74  0  74   111  0 111   148  1  20   0 + 0 + 1           = 1
    # 2       111  0 111   222  1  94   115  0 115   0 + 1 + (0 - 2)     = -1
    # 3       148  1  20   115  0 115   230  1 102   1 - 1 + (1 - 0 + 1) = 2
    # 4        58  0  58   173  1  45   148  1  20   0 + 1 + (1 - 2 + 0) = 0
    # 5        95  0  95   141  1  13    34  0  34   0 + 0 + (0 - 2 + 1) = -1
    # every stage adds its own carry of the cycle before: sum3 at cycle 2 is
    # 20 + 94 + 1, sum2 at cycle 3 is 94 + 20 + 1 and sum1 at cycle 4 is 20 + 37 + 1
    assert hkmash.hkmash(37, 6) == [0, 1, -1, 2, 0, -1]


def test_short_lengths():
    for length in range(7):
        assert hkmash.hkmash(37, length) == [0, 1, -1, 2, 0, -1][:length]


def test_matches_register_level_loop():
    for frac in (1, 2, 37, 63, 64, 100, 126):
        assert hkmash.hkmash(frac, 4000) == register_level(frac, 4000), frac


@pytest.fixture(scope="module")
def periods():
    return {frac: hkmash.period(frac) for frac in REVIEW_WORDS}


@pytest.mark.parametrize("frac", REVIEW_WORDS)
def test_period_is_127_cubed(periods, frac):
    assert periods[frac] == 127 ** 3


@pytest.mark.parametrize("frac", REVIEW_WORDS)
def test_mean_over_period_is_exact(periods, frac):
    length = periods[frac]
    y = hkmash.sequence(frac, hkmash.SETTLE + 2 * length)
    steady = y[hkmash.SETTLE:]
    assert np.array_equal(steady[:length], steady[length:])
    assert Fraction(int(steady[:length].sum()), length) == Fraction(frac, 127)


@pytest.mark.parametrize("frac", REVIEW_WORDS)
def test_range_over_period(periods, frac):
    y = hkmash.sequence(frac, hkmash.SETTLE + periods[frac])
    assert y.min() >= hkmash.Y_MIN
    assert y.max() <= hkmash.Y_MAX


@pytest.mark.parametrize("frac", REVIEW_WORDS)
def test_no_line_above_floor(periods, frac):
    y = hkmash.sequence(frac, hkmash.SETTLE + periods[frac])[hkmash.SETTLE:]
    assert hkmash.line_excess_db(y, frac) < 15


def first_stage_feedback_only(frac, n_cycles):
    s1 = s2 = s3 = 0
    c1 = c2_1 = c3_1 = c3_2 = 0
    out = []
    for _ in range(n_cycles):
        total = s1 + frac + c1
        c1, s1 = total >> 7, total & 127
        total = s2 + s1
        c2, s2 = total >> 7, total & 127
        total = s3 + s2
        c3, s3 = total >> 7, total & 127
        out.append(c1 + c2 - c2_1 + c3 - 2 * c3_1 + c3_2)
        c2_1, c3_2, c3_1 = c2, c3_1, c3
    return out


def test_line_check_catches_first_stage_feedback_only():
    # with the carry fed back in the first stage alone, its error leaves a line at f_ref/127
    y = first_stage_feedback_only(1, 4 * hkmash.SEGMENT)
    assert hkmash.line_excess_db(y, 1) > 30


def shaped(frac, residue):
    y = np.zeros(residue.size)
    third = np.diff(residue, 3, prepend=[0, 0, 0])
    for cycle in range(residue.size):
        y[cycle] = (y[cycle - 1] + frac - third[cycle]) / 128
    return y


def test_line_excess_known_answers():
    rng = np.random.default_rng(5)
    cycles = 16 * hkmash.SEGMENT
    residue = rng.integers(0, 128, cycles).astype(float)
    y = shaped(7, residue)
    # the highest of 16384 bins, each a mean of 16 segments, stands about 3 dB up
    assert 2 < hkmash.line_excess_db(y, 7) < 4.5

    # a tone 0.05 of the clock with 1000 times the floor's power in one bin
    cycle = np.arange(cycles)
    frequency = 1638 / hkmash.SEGMENT
    delay = np.exp(-2j * np.pi * frequency)
    floor = hkmash.RESIDUE_VARIANCE * abs((1 - delay) ** 3) ** 2 / abs(128 - delay) ** 2
    window = np.hanning(hkmash.SEGMENT + 1)[:hkmash.SEGMENT]
    bin_floor = floor * (window ** 2).sum()
    amplitude = 2 * np.sqrt(1000 * bin_floor) / window.sum()
    toned = y + amplitude * np.cos(2 * np.pi * frequency * cycle)
    assert hkmash.line_excess_db(toned, 7) == pytest.approx(30, abs=1)

    # a tone below the judged span is not a line
    slow = y + amplitude * np.cos(2 * np.pi * 2 / hkmash.SEGMENT * cycle)
    assert hkmash.line_excess_db(slow, 7) < 4.5


def test_line_excess_refuses_bad_input():
    with pytest.raises(ValueError):
        hkmash.line_excess_db(np.zeros(hkmash.SEGMENT - 1), 1)
    with pytest.raises(ValueError):
        hkmash.line_excess_db(np.full(hkmash.SEGMENT, np.nan), 1)
    with pytest.raises(ValueError):
        hkmash.line_excess_db(np.zeros(hkmash.SEGMENT), 127)


def test_range_every_word():
    for frac in range(127):
        y = hkmash.sequence(frac, 20000)
        assert -3 <= y.min() and y.max() <= 4, frac


def test_zero_word_and_integer_mode():
    assert hkmash.hkmash(0, 1000) == [0] * 1000
    assert hkmash.hkmash(37, 1000, frac_en=False) == [0] * 1000
    assert hkmash.phase_mean(0) == 0.0
    assert hkmash.phase_mean(37, frac_en=False) == 0.0


def test_illegal_word_refused():
    for frac in (-1, 127, 2.5, True):
        with pytest.raises(ValueError):
            hkmash.hkmash(frac, 10)


def test_divider_phase_known_sequence():
    # one VCO period late after the first cycle, back by 1/127 each cycle
    phase = hkmash.divider_phase([1, 0, 0], 1)
    assert phase == pytest.approx([0, 126 / 127, 125 / 127, 124 / 127])
    assert hkmash.divider_phase([0, 0], 37, frac_en=False) == pytest.approx([0, 0, 0])


def test_divider_phase_is_bounded():
    # m stays within about two VCO periods because the shaped error is bounded
    for frac in SAMPLE_WORDS:
        phase = hkmash.divider_phase(hkmash.sequence(frac, 50000), frac)
        assert np.abs(phase).max() < 2.5, frac


@pytest.mark.parametrize("frac", (37, 64))
def test_phase_mean_equals_period_mean(frac):
    length = hkmash.period(frac)
    start = 1000
    phase = hkmash.divider_phase(hkmash.sequence(frac, start + length), frac)
    assert hkmash.phase_mean(frac) == pytest.approx(phase[start:start + length].mean(), abs=1e-12)


@pytest.mark.parametrize("frac", (1, 37, 100))
def test_phase_mean_is_minus_f_over_127_squared(frac):
    assert hkmash.phase_mean_exact(frac) == Fraction(-frac, hkmash.MODULUS ** 2)


def test_probe_edges_known_answers():
    # F = 1 starts with eight zeros of y, which leave the divider 1/127 behind each cycle, within a quarter period
    assert hkmash.probe_edges(1, 8).all()
    phase = hkmash.divider_phase(hkmash.sequence(37, 5000), 37)[1:]
    near = hkmash.probe_edges(37, 5000)
    assert np.array_equal(near, np.abs(phase - hkmash.phase_mean(37)) <= 0.25)
    assert hkmash.probe_edges(37, 100, frac_en=False).all()


@pytest.mark.parametrize("frac", SAMPLE_WORDS)
def test_probe_edges_cover_a_quarter(frac):
    near = hkmash.probe_edges(frac, 200000)[hkmash.SETTLE:]
    gaps = np.diff(np.flatnonzero(near))
    assert 0.24 < near.mean() < 0.26
    assert gaps.max() <= 91
