import numpy as np
import pytest

from model import bandwalk, measure, ring
from model.blocks import fit_filter
from model.calibration import CROSSOVER
from tools.spice import SimulationError


def filter_response(rp=6.6e3, cp=6.7e-12, r3=10e3, c3=1.8e-12, ci=10e-12, leak=1e-9):
    freq = np.logspace(np.log10(30e3), np.log10(30e6), 28)
    s = 2j * np.pi * freq
    h = 1 / (1 + s * r3 * c3)
    return freq, leak + s * ci, 1 / rp + s * cp + s * c3 * h, h


def loaded_poles(rp, cp, r3, c3):
    # R_P / (R_P R_3 C_3 C_P s^2 + (R_3 C_3 + R_P C_P + R_P C_3) s + 1)
    roots = np.roots([rp * r3 * c3 * cp, r3 * c3 + rp * cp + rp * c3, 1])
    return sorted(-roots.real / (2 * np.pi))


def test_filter_fit_recovers_parts_and_loaded_poles():
    values = fit_filter(*filter_response(), r3=10e3)
    assert values["rp"] == pytest.approx(6.6e3, rel=1e-3)
    assert values["cp"] == pytest.approx(6.7e-12, rel=1e-2)
    assert values["c3"] == pytest.approx(1.8e-12, rel=1e-3)
    assert values["ci"] == pytest.approx(10e-12, rel=1e-3)
    f_p, f_3 = loaded_poles(6.6e3, 6.7e-12, 10e3, 1.8e-12)
    assert values["fp_loop"] == pytest.approx(f_p, rel=1e-3)
    assert values["f3_loop"] == pytest.approx(f_3, rel=1e-3)
    assert values["cp_loop"] == pytest.approx(1 / (2 * np.pi * f_p * 6.6e3), rel=1e-3)
    assert values["fit_residual"] < 1e-6


def test_filter_fit_tells_resistors_apart():
    values = fit_filter(*filter_response(rp=13.2e3, r3=5e3, c3=3.6e-12), r3=5e3)
    assert values["rp"] == pytest.approx(13.2e3, rel=1e-3)
    assert values["c3"] == pytest.approx(3.6e-12, rel=1e-3)
    f_p, f_3 = loaded_poles(13.2e3, 6.7e-12, 5e3, 3.6e-12)
    assert values["fp_loop"] == pytest.approx(f_p, rel=1e-3)
    assert values["f3_loop"] == pytest.approx(f_3, rel=1e-3)


def test_filter_fit_of_a_single_pole_puts_the_second_far_above():
    freq, y_vint, _, h = filter_response()
    s = 2j * np.pi * freq
    # a buffer whose output cancels the C_3 pole leaves R_P with one pole at 1.9 MHz
    y_vpf = h * (1 + s / (2 * np.pi * 1.9e6)) / 7.9e3
    values = fit_filter(freq, y_vint, y_vpf, h, r3=10e3)
    assert values["rp"] == pytest.approx(7.9e3, rel=1e-3)
    assert values["fp_loop"] == pytest.approx(1.9e6, rel=2e-3)
    assert values["f3_loop"] > 300 * values["fp_loop"]
    assert values["fit_residual"] < 1e-2


def test_filter_fit_refuses_short_or_broken_data():
    freq, y_vint, y_vpf, h = filter_response()
    with pytest.raises(SimulationError):
        fit_filter(freq[:4], y_vint[:4], y_vpf[:4], h[:4], r3=10e3)
    y_vpf = y_vpf.copy()
    y_vpf[3] = np.nan
    with pytest.raises(SimulationError):
        fit_filter(freq, y_vint, y_vpf, h, r3=10e3)
    with pytest.raises(SimulationError):
        fit_filter(*filter_response(), r3=0.0)


def test_filter_fit_refuses_a_resonant_filter():
    freq, y_vint, y_vpf, h = filter_response()
    s = 2j * np.pi * freq
    # a reference buffer that rings at 1 MHz in series with R_P || C_P
    buffer = 50 + s * 1 / ((2 * np.pi * 1e6) ** 2 * 6.7e-12)
    y_vpf = 1 / (buffer + 1 / (1 / 6.6e3 + s * 6.7e-12)) + s * 1.8e-12 * h
    with pytest.raises(SimulationError):
        fit_filter(freq, y_vint, y_vpf, h, r3=10e3)


class StandInCorner:
    vdd = 1.8
    folder = None


def stand_in_ring(table):
    # stands in for tools.ringmeas: frequency = the band's value at each vint
    calls = []

    def frequencies(corner, band, points, name, slow=300e6, fast=2.5e9):
        calls.append(band)
        low, high = table[band]
        return [low + (high - low) * (v - 0.4) for v, _ in points]
    return frequencies, calls


def scaled_bank(base, step=1.1):
    # every band the same curve scaled, held at base in band 8 and 10 % off at the ends
    return {band: (0.9 * base * step ** (band - 8), 1.1 * base * step ** (band - 8)) for band in range(16)}


@pytest.mark.parametrize("base", [300e6, 540e6, 650e6, 900e6, 1.05e9])
def test_band_walk_measures_every_band_that_the_search_reads_once(monkeypatch, base):
    table = scaled_bank(base)
    runs = []

    def frequencies(corner, band, points, name, slow=300e6, fast=2.5e9):
        runs.append((band, len(points), name))
        low, high = table[band]
        return [low + (high - low) * (v - 0.4) for v, _ in points]
    monkeypatch.setattr(ring, "band_frequencies", frequencies)
    coarse, reference = measure.band_walk(StandInCorner())

    held = {band: sum(table[band]) / 2 for band in range(16)}
    tried = set()
    for target in measure.LOCK_TARGETS:
        bandwalk.search(lambda band: tried.add(band) or held[band], target)
    ends_here = {band for band in range(16)
                 if any(measure.accepted(held[band], target, 16) for target in measure.LOCK_TARGETS)}
    assert tried | ends_here <= set(coarse)
    assert set(coarse) - tried - ends_here <= {band + step for band in ends_here for step in (-1, 1)}

    # one held run a band and one run at the ends, in the band that the search leaves for 700 MHz
    held_runs = [band for band, count, _ in runs if count == 1]
    assert sorted(held_runs) == sorted(coarse) and len(held_runs) == len(set(held_runs))
    assert [(band, count) for band, count, name in runs if count != 1] == [(reference, 2)]
    assert reference == measure.search_band({band: coarse[band][1] for band in coarse}, 700e6)
    for band in coarse:
        assert coarse[band] == pytest.approx([table[band][0], held[band], table[band][1]], rel=1e-9)


def test_band_walk_scales_the_ends_by_the_held_frequency(monkeypatch):
    # band 4 spans twice as wide as the others, which its scaled ends do not show
    table = scaled_bank(900e6)
    held = 900e6 * 1.1 ** -4
    table[4] = (0.8 * held, 1.2 * held)
    frequencies, _ = stand_in_ring(table)
    monkeypatch.setattr(ring, "band_frequencies", frequencies)
    coarse, reference = measure.band_walk(StandInCorner())
    assert reference == 5
    assert coarse[4] == pytest.approx([0.9 * held, held, 1.1 * held])


def test_held_run_is_bounded_by_the_bank_steps(monkeypatch):
    bounds = []

    def frequencies(corner, band, points, name, slow=300e6, fast=2.5e9):
        bounds.append((band, slow, fast))
        return [700e6 * 1.1 ** (band - 8)]
    monkeypatch.setattr(ring, "band_frequencies", frequencies)
    held = {8: 700e6}
    measure.held_frequency(StandInCorner(), 9, held, "b")
    measure.held_frequency(StandInCorner(), 4, held, "b")
    (_, slow_up, fast_up), (_, slow_down, fast_down) = bounds
    assert slow_up <= 700e6 * 1.04 and fast_up >= 700e6 * 1.15
    assert slow_down <= 700e6 / 1.15 ** 4 and fast_down >= 700e6 / 1.04 ** 4
    assert fast_up / slow_up < 1.4


@pytest.mark.parametrize("order", [(3, 4, 5), (5, 4, 3), (4, 5, 3)])
def test_search_takes_the_nearest_held_frequency(order):
    held = {band: 705e6 * 1.1 ** (band - 4) for band in range(16)}
    held.update({2: 550e6, 3: 640e6, 4: 705e6, 5: 780e6})
    held = {band: held[band] for band in order} | held
    assert measure.search_band(held, 700e6) == 4
    assert measure.search_band(held, 760e6) == 5
    assert measure.search_band(held, 600e6) == 3


def test_search_needs_every_band_that_it_tries():
    with pytest.raises(SimulationError):
        measure.search_band({3: 640e6, 4: 705e6, 5: 780e6}, 700e6)
    with pytest.raises(SimulationError):
        measure.search_band({}, 700e6)


def test_curve_range_follows_the_span():
    vint = [0.4, 0.9, 1.4]
    assert ring.curve_range(vint, [500e6, 600e6, 700e6], (600e6, 800e6), 1.8) == pytest.approx((0.8, 1.4))
    assert ring.curve_range(vint, [700e6, 800e6, 900e6], (600e6, 800e6), 1.8) == pytest.approx((0.4, 1.0))
    assert ring.curve_range(vint, [750e6, 850e6, 950e6], (600e6, 800e6), 1.8, [0.9]) == pytest.approx((0.4, 1.0))
    # a single target gets at least 0.3 V, kept inside the control range
    assert ring.curve_range(vint, [500e6, 600e6, 700e6], (650e6, 650e6), 1.8) == pytest.approx((1.0, 1.3))
    # under the middle point the lock can lie anywhere up to it, since the bottom is flat
    assert ring.curve_range(vint, [700e6, 800e6, 900e6], (705e6, 705e6), 1.8) == pytest.approx((0.4, 1.0))
    assert ring.curve_range(vint, [700e6, 800e6, 900e6], (805e6, 805e6), 1.8) == pytest.approx((0.775, 1.075))
    with pytest.raises(SimulationError):
        ring.curve_range(vint, [700e6, 690e6, 710e6], (600e6, 800e6), 1.8)


PUMPS = {"ip_up": 42e-6, "ip_dn": 38e-6, "ii_up": 2.1e-6, "ii_dn": 1.9e-6, "supply": 1e-4}
LPF = {"rp": 6.6e3, "cp_loop": 6.7e-12, "r3": 10e3, "c3_loop": 1.8e-12, "ci": 10e-12,
       "fp_loop": 3.6e6, "f3_loop": 9e6, "vref": 0.901}


# 650 MHz is the held frequency of band 8, so that band carries a target
STAND_IN_TARGETS = (600e6, 650e6, 700e6, 800e6)


def linear_ring(ki=100e6, kp=150e6):
    # stands in for tools.ringmeas: linear in both ports, 650 MHz at the middle of band 8
    def frequencies(corner, band, points, name, slow=300e6, fast=2.5e9):
        return [650e6 * 1.11 ** (band - 8) + ki * (v - 0.9) + kp * (p - 0.9) for v, p in points]
    return frequencies


@pytest.fixture
def blocks_at(monkeypatch):
    from model import blocks

    def make(ki=100e6, kp=150e6):
        monkeypatch.setattr(blocks, "pumps", lambda corner: PUMPS)
        monkeypatch.setattr(blocks, "loop_filter", lambda corner: LPF)
        monkeypatch.setattr(ring, "band_frequencies", linear_ring(ki, kp))
        return measure.measure_blocks(StandInCorner(), targets=STAND_IN_TARGETS)
    return make


def test_blocks_measure_curves_and_swings(blocks_at):
    found = blocks_at()
    assert set(found.curves) == {7, 8, 9, 10}
    curve = found.curves[8]
    vint = curve.lock(650e6 + 150e6 * (0.901 - 0.9), found.vref)
    assert vint == pytest.approx(0.9, abs=1e-6)
    assert curve.ki(0.9) == pytest.approx(100e6, rel=1e-3)
    assert curve.kp_at(0.9) == pytest.approx(150e6, rel=1e-3)
    up, dn, held = found.swing_freq[8]
    assert held == pytest.approx(650e6 + 150e6 * 0.001)
    assert up - dn == pytest.approx(150e6 * 6.6e3 * 80e-6, rel=1e-6)


def test_only_bands_that_the_search_accepts_get_curves(blocks_at):
    # with a wide integral range band 6 reaches 600 MHz from 528 MHz held, 12 % away
    found = blocks_at(ki=300e6)
    held = {b: found.coarse[b][1] for b in found.coarse}
    reaching = {b for b in found.coarse if measure.served(found.coarse[b], STAND_IN_TARGETS)}
    accepted = {b for b in reaching
                if any(abs(held[b] - t) * 16 <= t for t in measure.served(found.coarse[b], STAND_IN_TARGETS))}
    assert 6 in reaching and 6 not in accepted
    assert set(found.curves) == accepted


COUNTS = {"gain_settle": 32, "gain_window": 128, "gain_windows": 2, "gain_target": 330}


@pytest.mark.parametrize("kp, code", [(150e6, 3), (100e6, 4), (60e6, 7)])
def test_calibrated_code_scales_to_the_design_point(blocks_at, kp, code):
    found = blocks_at(kp=kp)
    # K_P I_P R_P / N at code 5 against the design crossover
    expected = 5 * CROSSOVER * 7 / (kp * 40e-6 * 6.6e3)
    assert round(expected) == code
    assert measure.calibrated_code(found, 9, 700e6, COUNTS) == code
    assert code in measure.calibration_codes(found, 9, 700e6, COUNTS)


def test_ratio_of_a_target():
    assert measure.ratio_127(700e6) == 889
    assert measure.ratio_127(800e6) == 1016
    assert measure.ratio_127((7 + 37 / 127) * 100e6) == 926


def test_loop_at_a_lock_point_uses_the_code(blocks_at):
    found = blocks_at()
    loop = measure.build_loop(found, 8, 650e6, 3)
    assert loop.ki == pytest.approx(100e6, rel=1e-3) and loop.kp == pytest.approx(150e6, rel=1e-3)
    assert loop.ip_up == pytest.approx(42e-6 * 3 / 5) and loop.ip_dn == pytest.approx(38e-6 * 3 / 5)
    assert loop.ii == pytest.approx(2e-6) and loop.n == pytest.approx(6.5)
    with pytest.raises(SimulationError):
        measure.build_loop(found, 8, 900e6, 3)


def test_step_response_starts_at_the_step(blocks_at):
    found = blocks_at()
    time, error, raw = measure.step_response(found, 9, 3, 7, 0, 300e-12, 600)
    assert time[1] == pytest.approx(10e-9)
    # a later reference edge leaves the divider early
    assert error[0] - error[-200:].mean() == pytest.approx(-300e-12, rel=0.02)
    assert np.all(error == raw)
    assert abs(error[-1] - error[-200:].mean()) < 3e-12


@pytest.mark.parametrize("start", [456e-6, -300e-6])
def test_step_response_from_a_frequency_error(blocks_at, start):
    found = blocks_at()
    # matched pumps, so that the integral charge is the sum of the errors
    found.pumps = dict(found.pumps, ip_up=40e-6, ip_dn=40e-6, ii_up=2e-6, ii_dn=2e-6)
    _, still, _ = measure.step_response(found, 9, 3, 7, 0, 0.0, 4000)
    _, started, _ = measure.step_response(found, 9, 3, 7, 0, 0.0, 4000, frequency_error=start)
    moved = started - still
    loop = measure.build_loop(found, 9, 700e6, 3)

    # a fast oscillator brings the divider edge start / f_ref earlier in the first cycle
    assert moved[0] == pytest.approx(0, abs=1e-15)
    assert moved[1] == pytest.approx(-start / 100e6, rel=0.03)

    # C_I must give back exactly the charge that moved vint by start f_out / K_I
    assert moved.sum() == pytest.approx(-start * 700e6 * LPF["ci"] / (loop.ki * 2e-6), rel=0.01)
    assert abs(moved[-1]) < 1e-3 * abs(start) / 100e6


def test_step_response_without_a_frequency_error_follows_the_step(blocks_at):
    found = blocks_at()
    found.pumps = dict(found.pumps, ip_up=40e-6, ip_dn=40e-6, ii_up=2e-6, ii_dn=2e-6)
    _, rest, _ = measure.step_response(found, 9, 3, 7, 0, 0.0, 2000)
    _, late, _ = measure.step_response(found, 9, 3, 7, 0, 300e-12, 2000)
    _, later, _ = measure.step_response(found, 9, 3, 7, 0, 600e-12, 2000, frequency_error=0.0)
    _, early, _ = measure.step_response(found, 9, 3, 7, 0, -300e-12, 2000, frequency_error=0.0)

    # with no step and no frequency error the settled loop stays where it is
    assert np.ptp(rest) < 1e-15
    moved = late - rest
    assert moved[0] == pytest.approx(-300e-12, rel=1e-6)

    # matched pumps keep the loop linear in the step and its sign, within the curve's bend
    assert np.allclose(later - rest, 2 * moved, rtol=0, atol=6e-13)
    assert np.allclose(early - rest, -moved, rtol=0, atol=6e-13)

    # a phase step leaves the frequency where it was, so C_I gives back all it took
    assert abs(moved.sum()) < 1e-6 * np.abs(moved).sum()
    assert abs(moved[-1]) < 1e-6 * 300e-12


def test_fractional_step_response_removes_the_modulator_phase(blocks_at):
    found = blocks_at()
    _, error, raw = measure.step_response(found, 8, 3, 6, 64, 300e-12, 600)
    assert np.std(raw[-200:]) > 5 * np.std(error[-200:])


def test_flat_bottom_drops_a_point_that_does_not_rise():
    vint = [0.4, 0.45, 0.5, 0.55, 0.6]
    freq = [600.00e6, 600.05e6, 600.04e6, 600.3e6, 601e6]
    assert ring.rising(vint, freq) == ([0.4, 0.45, 0.55, 0.6], [600.00e6, 600.05e6, 600.3e6, 601e6])
    with pytest.raises(SimulationError):
        ring.rising(vint, [600e6, 601e6, 600.5e6, 602e6, 603e6])


def test_loop_of_one_band_skips_the_walk(monkeypatch):
    from model import bench, blocks
    monkeypatch.setattr(blocks, "pumps", lambda corner: PUMPS)
    monkeypatch.setattr(blocks, "loop_filter", lambda corner: LPF)
    calls = []
    stand_in = linear_ring()

    def frequencies(corner, band, points, name, slow=300e6, fast=2.5e9):
        calls.append(band)
        return stand_in(corner, band, points, name)
    monkeypatch.setattr(ring, "band_frequencies", frequencies)
    loop = bench.measure_loop_at(StandInCorner(), 9, 700e6)
    assert set(calls) == {9}
    assert loop.ki == pytest.approx(100e6, rel=1e-3) and loop.kp == pytest.approx(150e6, rel=1e-3)
    assert loop.ip == pytest.approx(40e-6) and loop.n == pytest.approx(7)
    with pytest.raises(SimulationError):
        bench.measure_loop_at(StandInCorner(), 9, 900e6)


@pytest.mark.parametrize("vdd", [1.71, 1.8, 1.89])
def test_curve_grid_is_fine_below_the_knee(vdd):
    points = ring.curve_grid(vdd)
    steps = np.diff(points)
    assert points[0] == pytest.approx(0.4) and points[-1] == pytest.approx(vdd - 0.4)
    assert np.all(steps[np.array(points[1:]) <= vdd / 2 + 0.1 + 1e-9] <= 0.05 + 1e-9)
    assert np.all(steps <= 0.2 + 1e-9)


def test_flat_bottom_curve_reaches_the_middle_in_one_run(monkeypatch):
    from model import blocks
    monkeypatch.setattr(blocks, "pumps", lambda corner: PUMPS)
    monkeypatch.setattr(blocks, "loop_filter", lambda corner: LPF)
    runs = []

    def knee(v):
        return 650e6 + 25e6 * np.log1p(np.exp((v - 0.85) / 0.08)) - 20e6 * (v - 0.85) ** 2

    # flat below 0.7 V, so a chord through the coarse points places 656 MHz near 0.55 V;
    # band 7 runs 3 % slower, so the search takes it and band 8 gets no curve to V_mid
    def frequencies(corner, band, points, name, slow=300e6, fast=2.5e9):
        runs.append(name)
        return [0.97 ** (8 - band) * (knee(v) + 150e6 * (p - 0.9)) for v, p in points]
    monkeypatch.setattr(ring, "band_frequencies", frequencies)
    found = measure.measure_blocks(StandInCorner(), bands=[7, 8], targets=[656e6])
    assert runs.count("model_curve_b08") == 1 and runs.count("model_curve_b07") == 1
    grid = np.linspace(0.4, 1.4, 100001)
    true = grid[np.argmax(knee(grid) + 150e6 * 0.001 >= 656e6)]
    assert found.curves[8].lock(656e6, 0.901) == pytest.approx(true, abs=2e-3)


def test_curve_measured_again_when_the_top_bends_past_the_chord(monkeypatch):
    from model import blocks
    monkeypatch.setattr(blocks, "pumps", lambda corner: PUMPS)
    monkeypatch.setattr(blocks, "loop_filter", lambda corner: LPF)
    runs = []

    def bent(v):
        return 600e6 + 200e6 * np.minimum((v - 0.4) / 0.6, 1) + 5e6 * (v - 0.4)

    # the chord places 790 MHz near 1.19 V, the curve reaches it at 0.96 V; band 7 runs
    # 3 % faster, so the search takes it and band 8 gets no curve to V_mid
    def frequencies(corner, band, points, name, slow=300e6, fast=2.5e9):
        runs.append(name)
        return [1.03 ** (8 - band) * (bent(v) + 150e6 * (p - 0.9)) for v, p in points]
    monkeypatch.setattr(ring, "band_frequencies", frequencies)
    found = measure.measure_blocks(StandInCorner(), bands=[7, 8], targets=[790e6])
    assert runs.count("model_curve_b08") == 2 and runs.count("model_curve_b07") == 1
    grid = np.linspace(0.4, 1.4, 100001)
    true = grid[np.argmax(bent(grid) + 150e6 * 0.001 >= 790e6)]
    assert found.curves[8].lock(790e6, 0.901) == pytest.approx(true, abs=2e-3)


def test_named_band_gets_its_whole_reach_of_the_span(blocks_at, monkeypatch):
    from model import blocks
    monkeypatch.setattr(blocks, "pumps", lambda corner: PUMPS)
    monkeypatch.setattr(blocks, "loop_filter", lambda corner: LPF)
    monkeypatch.setattr(ring, "band_frequencies", linear_ring())
    found = measure.measure_blocks(StandInCorner(), bands=[9])
    # band 9 runs 671.5 to 771.5 MHz: a fractional target inside it has a lock point
    assert found.curves[9].lock(729e6, found.vref) == pytest.approx(0.9 + (729e6 - 721.5e6 - 0.15e6) / 100e6, abs=1e-4)
    assert found.curves[9].low == pytest.approx(671.5e6, rel=1e-3)


def test_curve_near_the_top_keeps_five_points(monkeypatch):
    monkeypatch.setattr(ring, "band_frequencies", linear_ring())
    coarse = [600e6, 650e6, 700e6]
    curve, swing = ring.measure_curve(StandInCorner(), 8, coarse, 0.9, (1.17, 0.63, 0.9), 0.9, (690e6, 690e6))
    assert len(curve.vint) >= 5 and curve.vint[-1] == pytest.approx(1.4)
    assert curve.lock(690e6) == pytest.approx(0.9 + 40e6 / 100e6, abs=1e-6)
    assert len(swing) == 3


def test_kp_points_lie_on_the_curve_grid():
    dense = [0.4 + 0.05 * k for k in range(13)] + [1.2, 1.4]
    picks = ring.kp_points(dense)
    assert picks == pytest.approx([0.4, 0.7, 1.0, 1.2, 1.4])
    assert ring.kp_points([0.9, 1.0, 1.1]) == pytest.approx([0.9, 1.1])
    assert ring.kp_points([0.8, 1.2]) == pytest.approx([0.8, 1.2])


def test_curve_point_at_a_kp_point_is_measured_at_vprop_0(monkeypatch):
    names = []

    # curved in vprop, so that the pair mean would read K_PP delta^2 / 2 above the point
    def frequencies(corner, band, points, name, slow=300e6, fast=2.5e9):
        names.append(len(points))
        return [650e6 + 100e6 * (v - 0.9) + 150e6 * (p - 0.9) + 400e6 * (p - 0.9) ** 2 for v, p in points]
    monkeypatch.setattr(ring, "band_frequencies", frequencies)
    curve, swing = ring.measure_curve(StandInCorner(), 8, [600e6, 650e6, 700e6], 0.9, (1.17, 0.63, 0.901),
                                      0.9, (640e6, 660e6))
    paired = set(curve.kp_vint)
    assert len(paired) >= 2 and paired <= set(curve.vint)
    for v, f in zip(curve.vint, curve.freq):
        assert f == pytest.approx(650e6 + 100e6 * (v - 0.9), abs=1)
    assert curve.kp_at(0.9) == pytest.approx(150e6, rel=1e-9)

    # two drive points, one point for each grid point and two more for each K_P point
    assert names == [2 + len(curve.vint) + 2 * len(paired)]
    assert swing[2] == pytest.approx(650e6 + 150e6 * 0.001)


def test_flat_bottom_with_curvature_in_vprop_keeps_rising(monkeypatch):
    # a bottom that rises 0.1 MHz in the first step, with a pair mean that would read 0.3 MHz high
    def frequencies(corner, band, points, name, slow=300e6, fast=2.5e9):
        return [800e6 + 2e6 * max(v - 0.4, 0) + 120e6 * (p - 0.9) + 240e6 * (p - 0.9) ** 2 for v, p in points]
    monkeypatch.setattr(ring, "band_frequencies", frequencies)
    curve, _ = ring.measure_curve(StandInCorner(), 8, [800e6, 801e6, 803e6], 0.9, (1.17, 0.63, 0.9),
                                  0.9, (800e6, 801e6))
    assert curve.vint[0] == pytest.approx(0.4)
    assert list(curve.freq) == sorted(curve.freq)


def test_ring_run_repeated_when_a_point_is_faster_than_its_bound(monkeypatch):
    from tools import ringmeas
    calls = []

    def measure(band, points, workdir, header=None, netlist=None, vdd=None, slow=300e6, fast=2.5e9, name=None):
        calls.append(fast)
        return [ringmeas.Point(v, p, 1.2e9 if v > 1 else 0.8e9, 0.125, 1e-3) for v, p in points]
    monkeypatch.setattr(ringmeas, "measure", measure)

    class Folder(StandInCorner):
        folder = header = netlist = "."
    points = [(0.4, 0.9), (1.4, 0.9)]
    assert ring.band_frequencies(Folder(), 8, points, "b", fast=1e9) == [0.8e9, 1.2e9]
    assert calls == pytest.approx([1e9, 1.1 * 1.2e9])
    calls.clear()
    assert ring.band_frequencies(Folder(), 8, points, "b", fast=1.3e9) == [0.8e9, 1.2e9]
    assert calls == [1.3e9]


@pytest.mark.parametrize("held, target, window, expected", [
    (726e6, 700e6, 16, True), (726e6, 800e6, 16, False), (790e6, 750e6, 16, True), (750e6, 800e6, 16, True), (800e6, 750e6, 16, False),
    (740e6, 800e6, 16, False), (740e6, 800e6, 8, True),
])
def test_accepted_by_the_search(held, target, window, expected):
    assert measure.accepted(held, target, window) is expected


def test_offset_figures_of_a_known_pump():
    from model.blocks import offset_figures
    figures = offset_figures(-0.15e-15, -0.15e-15 + 2e-6 * 40e-12, -0.15e-15 - 2e-6 * 40e-12)
    assert figures["gain"] == pytest.approx(2e-6)
    assert figures["balance"] == pytest.approx(75e-12)
    assert figures["charge"] == pytest.approx(-0.15e-15)


@pytest.mark.parametrize("values", [(-0.15e-15, -0.23e-15, -0.07e-15), (-0.15e-15, -0.15e-15, -0.15e-15),
                                    (float("nan"), -0.07e-15, -0.23e-15)])
def test_offset_figures_refuse_swapped_edges_or_broken_charge(values):
    from model.blocks import offset_figures
    with pytest.raises(SimulationError):
        offset_figures(*values)


def test_offset_windows_hold_one_error_each():
    from model import blocks
    errors = blocks.offset_errors()
    for window, error in zip(blocks.offset_windows(), (0.0, blocks.OFFSET_ERROR, -blocks.OFFSET_ERROR)):
        edges = [blocks.OFFSET_START + k / 100e6 for k in range(len(errors))
                 if window[0] < blocks.OFFSET_START + k / 100e6 < window[1]]
        assert len(edges) == blocks.OFFSET_CYCLES
        inside = {errors[round((edge - blocks.OFFSET_START) * 100e6)] for edge in edges}
        assert inside == {error}


def test_model_locks_at_the_offset_run_balance_point(blocks_at, monkeypatch):
    from model import blocks
    found = blocks_at()
    asked = {}

    def offsets(corner, vint, code):
        asked.update(vint=vint, code=code)
        return {"i": {"charge": -0.15e-15, "gain": 2e-6, "balance": 75e-12},
                "p": {"charge": -2e-15, "gain": 30e-6, "balance": 66e-12}}
    monkeypatch.setattr(blocks, "pump_offsets", offsets)
    measure.measure_offsets(StandInCorner(), found, 9, 700e6, 3)
    assert asked["code"] == 3
    assert asked["vint"] == pytest.approx(measure.lock_gains(found, 9, 700e6)[0])

    _, error, _ = measure.step_response(found, 9, 3, 7, 0, 0.0, 600)
    assert error[-100:].mean() == pytest.approx(75e-12, rel=0.02)
    _, released, _ = measure.step_response(found, 9, 3, 7, 0, -300e-12, 600, released=True)
    assert released[0] == pytest.approx(300e-12, rel=1e-3)
    with pytest.raises(SimulationError):
        measure.build_loop(found, 9, 700e6, 4)


def knee_ring(runs):
    # flat below 0.7 V, then rising; band 8 held at 676 MHz
    def frequencies(corner, band, points, name, slow=300e6, fast=2.5e9):
        runs.append(len(points))
        return [650e6 + 25e6 * np.log1p(np.exp((v - 0.85) / 0.08)) + 150e6 * (p - 0.9) for v, p in points]
    return frequencies


@pytest.fixture
def knee_curve(monkeypatch):
    runs = []
    monkeypatch.setattr(ring, "band_frequencies", knee_ring(runs))
    coarse = ring.band_frequencies(StandInCorner(), 8, [(0.4, 0.9), (0.9, 0.9), (1.4, 0.9)], "b")
    return runs, (StandInCorner(), 8, coarse, 0.9, (1.17, 0.63, 0.901), 0.9, (665e6, 665e6))


def test_curve_leaves_out_points_that_no_lock_point_reads(knee_curve):
    runs, args = knee_curve
    full, full_swing = ring.measure_curve(*args)
    lock = full.lock(665e6, 0.901)
    runs.clear()
    sparse, swing = ring.measure_curve(*args, near={665e6: lock + 0.01})
    assert runs[0] < 2 + len(full.vint) + 2 * len(full.kp_vint) and len(sparse.vint) < len(full.vint)
    assert sparse.lock(665e6, 0.901) == pytest.approx(lock, abs=1e-12)
    assert sparse.ki(lock) == pytest.approx(full.ki(lock), rel=1e-12)
    assert sparse.kp == full.kp and swing == full_swing


def test_curve_measured_whole_when_the_prediction_misses(knee_curve):
    runs, args = knee_curve
    full, _ = ring.measure_curve(*args)
    runs.clear()
    again, _ = ring.measure_curve(*args, near={665e6: full.lock(665e6, 0.901) - 0.25})
    assert len(runs) == 2 and runs[0] < runs[1]
    assert again.vint == full.vint and again.freq == full.freq


def test_scaled_band_predicts_the_lock_point(monkeypatch):
    from model import blocks
    monkeypatch.setattr(blocks, "pumps", lambda corner: PUMPS)
    monkeypatch.setattr(blocks, "loop_filter", lambda corner: LPF)
    monkeypatch.setattr(ring, "band_frequencies", linear_ring())
    found = measure.measure_blocks(StandInCorner(), bands=[8])
    held = {8: 650e6, 9: 650e6 * 1.11}
    scaled = measure.predicted_locks(found, 9, [700e6], held)
    assert scaled[700e6] == pytest.approx(found.curves[8].lock(700e6 / 1.11, found.vref))
    assert measure.predicted_locks(found, 9, [2e9], held) is None


def test_left_out_points_change_no_lock_point(monkeypatch):
    from model import blocks
    monkeypatch.setattr(blocks, "pumps", lambda corner: PUMPS)
    monkeypatch.setattr(blocks, "loop_filter", lambda corner: LPF)
    points = []

    # every band the same knee scaled by 5 %, so that two bands carry each target
    def frequencies(corner, band, run, name, slow=300e6, fast=2.5e9):
        if name.startswith("model_curve"):
            points.append(len(run))
        return [1.05 ** (band - 8) * (650e6 + 25e6 * np.log1p(np.exp((v - 0.85) / 0.08)) + 150e6 * (p - 0.9))
                for v, p in run]
    monkeypatch.setattr(ring, "band_frequencies", frequencies)
    sparse = measure.measure_blocks(StandInCorner())
    sparse_points = list(points)
    points.clear()
    monkeypatch.setattr(measure, "predicted_locks", lambda *args: None)
    full = measure.measure_blocks(StandInCorner())
    assert sum(sparse_points) < sum(points) and len(sparse_points) == len(points)
    assert set(sparse.curves) == set(full.curves)
    held = {band: sparse.coarse[band][1] for band in sparse.coarse}
    for band in full.curves:
        for target in measure.LOCK_TARGETS:
            if measure.accepted(held[band], target, 16) and full.curves[band].lock(target, LPF["vref"]):
                assert measure.lock_gains(sparse, band, target) == pytest.approx(
                    measure.lock_gains(full, band, target), rel=1e-12)
