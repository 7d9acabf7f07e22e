import importlib.util
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from tools import spice  # noqa: E402

spec = importlib.util.spec_from_file_location('mmd_bench', os.path.join(ROOT, 'benches', 'mmd.py'))
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

VDD = 1.8
PERIOD = 1 / 1.2e9
STEP = 5e-12
EDGE = 30e-12


def pulses(time, rises, falls):
    wave = np.zeros_like(time)
    for rise, fall in zip(rises, falls):
        up = np.clip((time - rise) / EDGE, 0, 1)
        down = np.clip((time - fall) / EDGE, 0, 1)
        wave += up - down
    return VDD * wave


def divider(periods, ratios, lag=230e-12, delay=100e-12, fin_scale=1):
    # D changes shortly after each output edge and sets the cycle after the next edge
    count = sum(periods) + 10
    time = np.arange(0, (count + 2) * PERIOD, STEP)
    fin_rise = np.arange(count) * PERIOD * fin_scale
    fin = pulses(time, fin_rise, fin_rise + PERIOD * fin_scale / 2)
    edge_index = np.concatenate([[2], 2 + np.cumsum(periods)])
    fout_rise = edge_index * PERIOD + lag
    fout = pulses(time, fout_rise, fout_rise + PERIOD)
    bits = []
    for position in range(4):
        level = [(ratio >> position) & 1 for ratio in ratios]
        rises, falls = [], []
        for k in range(len(level)):
            before = level[k - 1] if k else 0
            when = fout_rise[k - 1] + delay if k else 0.0
            if level[k] and not before:
                rises.append(when)
            if before and not level[k]:
                falls.append(when)
        while len(falls) < len(rises):
            falls.append(time[-1] + 1)
        bits.append(pulses(time, rises, falls))
    return time, fin, fout, bits


SEQUENCE = [8, 8, 3, 12, 3, 4, 11, 5, 10, 6, 9, 7, 8, 12, 3, 7, 7]


def run(periods, ratios=SEQUENCE, **options):
    time, fin, fout, bits = divider(periods, ratios, **options)
    cycles, _ = bench.count_cycles(time, fin, fout, bits, VDD, skip=1)
    return cycles, bench.wrong_ratios(cycles)


def test_correct_divider_passes():
    cycles, wrong = run(SEQUENCE)
    assert wrong == set()
    assert [counted for *_, counted in cycles] == SEQUENCE[1:]


def test_single_wrong_ratio_is_caught():
    periods = list(SEQUENCE)
    periods[7] = 6
    _, wrong = run(periods)
    assert wrong == {5}


def test_two_wrong_ratios_in_either_order():
    for first, second in ((3, 9), (9, 4)):
        periods = list(SEQUENCE)
        periods[SEQUENCE.index(first)] += 1
        periods[SEQUENCE.index(second)] -= 1
        _, wrong = run(periods)
        assert wrong == {first, second}


def test_output_not_locked_to_input_fails():
    with pytest.raises(bench.MeasureError):
        run(SEQUENCE, fin_scale=2)


def test_swapped_bits_are_caught():
    time, fin, fout, bits = divider(SEQUENCE, SEQUENCE)
    cycles, _ = bench.count_cycles(time, fin, fout, bits[::-1], VDD, skip=1)
    assert len(bench.wrong_ratios(cycles)) >= 5


def test_missing_ratio_counts_as_wrong():
    cycles, _ = run(SEQUENCE)
    assert bench.wrong_ratios(cycles, ratios=range(3, 14)) == {13}


def test_runt_on_output_is_a_glitch():
    time, fin, fout, bits = divider(SEQUENCE, SEQUENCE)
    assert bench.glitches(time, fout, VDD, PERIOD) == 0
    runt = 0.4 * VDD * np.exp(-((time - 20.3 * PERIOD) / 40e-12) ** 2)
    assert bench.glitches(time, np.maximum(fout, runt), VDD, PERIOD) >= 1
    sliver = pulses(time, [30.3 * PERIOD], [30.3 * PERIOD + 0.2 * PERIOD])
    assert bench.glitches(time, np.maximum(fout, sliver), VDD, PERIOD) >= 1


def test_moving_ratio_bits_fail():
    time, fin, fout, bits = divider(SEQUENCE, SEQUENCE)
    bits[0] = np.full_like(time, VDD / 2)
    cycles, _ = bench.count_cycles(time, fin, fout, bits, VDD, skip=1)
    with pytest.raises(bench.MeasureError):
        bench.wrong_ratios(cycles)


def test_dead_output_fails():
    time, fin, fout, bits = divider(SEQUENCE, SEQUENCE)
    with pytest.raises(bench.MeasureError):
        bench.count_cycles(time, fin, np.zeros_like(fout), bits, VDD)


def test_power_of_a_known_current():
    cycles, _ = run(SEQUENCE)
    time = np.linspace(0, 200e-9, 20001)
    current = np.where(time > 0, -1e-3, 0.0)
    assert bench.power_uw(time, current, VDD, cycles, ratio=7) == pytest.approx(1800, rel=1e-3)
    with pytest.raises(bench.MeasureError):
        bench.power_uw(time, current, VDD, cycles, ratio=13)


def test_missing_simulator_output_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        bench.simulate(str(tmp_path), 'broken', 'broken deck\nx1 a b nosuchcell\n.end\n')


def test_counts_between_output_edges():
    fin = np.arange(40) * 1.0
    assert bench.counts_between(fin, [0.5, 3.5, 15.5, 16.5]) == [3, 12, 1]
    assert bench.counts_between(fin, [16.5, 3.5]) == [0]


def sawtooth(time, frequency, rise_share):
    # rises over rise_share of each cycle and falls over the rest
    phase = (time * frequency) % 1
    return np.where(phase < rise_share, phase / rise_share, (1 - phase) / (1 - rise_share)) * VDD


def test_ring_cycle_frequency_and_shape():
    time = np.arange(0, 30e-9, 2e-12)
    frequency, shape = bench.one_cycle(time, sawtooth(time, 1.7e9, 0.2), VDD / 2, cycles=12, points=100)
    assert frequency == pytest.approx(1.7e9, rel=1e-3)
    # from the rising mid crossing: the peak after a tenth of a cycle, the trough after nine tenths
    assert np.argmax(shape) == pytest.approx(10, abs=1)
    assert np.argmin(shape) == pytest.approx(90, abs=1)
    assert shape[0] == pytest.approx(VDD / 2, abs=0.02)


def test_ring_cycle_in_the_other_order():
    time = np.arange(0, 30e-9, 2e-12)
    _, shape = bench.one_cycle(time, sawtooth(time, 0.85e9, 0.8), VDD / 2, cycles=12, points=100)
    assert np.argmax(shape) == pytest.approx(40, abs=1)
    assert np.argmin(shape) == pytest.approx(60, abs=1)


def test_ring_cycle_needs_enough_edges():
    time = np.arange(0, 5e-9, 2e-12)
    with pytest.raises(bench.MeasureError):
        bench.one_cycle(time, sawtooth(time, 1e9, 0.5), VDD / 2, cycles=12)
    with pytest.raises(bench.MeasureError):
        bench.one_cycle(time, np.full_like(time, VDD), VDD / 2)


def test_harmonics_of_a_known_cycle():
    phase = np.arange(24) / 24
    shape = 0.9 + 0.7 * np.sin(2 * np.pi * phase) + 0.1 * np.sin(2 * np.pi * 3 * phase + np.radians(30))
    mean, terms = bench.harmonics(shape)
    assert mean == pytest.approx(0.9, abs=1e-9)
    assert len(terms) == bench.HARMONICS
    assert terms[0][0] == pytest.approx(0.7, abs=1e-9)
    assert terms[0][1] == pytest.approx(0, abs=1e-6)
    assert terms[2][0] == pytest.approx(0.1, abs=1e-9)
    assert terms[2][1] == pytest.approx(30, abs=1e-6)
    assert max(amplitude for amplitude, _ in terms[3:] + terms[1:2]) < 1e-9


def test_harmonics_rebuild_a_sampled_cycle():
    time = np.arange(0, 30e-9, 2e-12)
    _, shape = bench.one_cycle(time, sawtooth(time, 1.3e9, 0.3), VDD / 2, cycles=12, points=24)
    mean, terms = bench.harmonics(shape)
    phase = np.arange(24) / 24
    rebuilt = mean + sum(amplitude * np.sin(2 * np.pi * k * phase + np.radians(offset))
                         for k, (amplitude, offset) in enumerate(terms, start=1))
    # all but the term at half the sample rate
    assert np.max(np.abs(rebuilt - shape)) < 0.05 * VDD
    assert np.max(np.abs(rebuilt - shape)) > 0


def test_harmonics_need_enough_samples():
    with pytest.raises(bench.MeasureError):
        bench.harmonics(np.zeros(12))
    with pytest.raises(bench.MeasureError):
        bench.harmonics([])


def test_ring_driver_sources_add_up_to_the_cycle():
    phase = np.arange(24) / 24
    shape = 0.9 + 0.6 * np.sin(2 * np.pi * phase) - 0.05 * np.cos(2 * np.pi * 2 * phase)
    lines = bench.ring_driver(1e9, shape)
    sources = [line.split() for line in lines if line.startswith('vh')]
    assert len(sources) == bench.HARMONICS
    # one chain from src to ground
    assert sources[0][1] == 'src' and sources[-1][2] == '0'
    assert all(later[1] == earlier[2] for earlier, later in zip(sources, sources[1:]))
    total = np.zeros(24)
    for words in sources:
        offset, amplitude, frequency = (float(word) for word in (words[3][4:], words[4], words[5]))
        degrees = float(words[8].rstrip(')'))
        total += offset + amplitude * np.sin(2 * np.pi * frequency * phase / 1e9 + np.radians(degrees))
    assert np.max(np.abs(total - shape)) < 1e-3


def test_decks_save_what_they_write():
    # a vector written but not saved stops ngspice, and every vector saved beyond these costs time
    decks = [bench.sequence_deck('header.spice', 'cells.spice', VDD, bench.sine_driver(1.2e9), 1.2e9, 0.1, 10e-9,
                                 'mmd test', 'test.states'),
             bench.top_deck('header.spice', 'cells.spice', VDD)]
    for deck in decks:
        lines = deck.splitlines()
        saved = [line.split()[1:] for line in lines if line.startswith('.save')]
        written = [line.split()[2:] for line in lines if line.startswith('wrdata')]
        assert len(saved) == 1 and saved == written
