import math
from dataclasses import replace

import numpy as np
import pytest

from model.loop import (FILTER_SCALE, Loop, _dynamics, _expm, _input_integral, design_point, figures,
                        fit_transimpedance, fractional_spur, open_loop, simulate, phase_step_response, pick_worst,
                        response_error_pct, worst_tone_dbc)
from tools import hkmash


def type_two(w_n, zeta, f_ref=100e6, cp=0.0, c3=0.0):
    # G = w_c (s + w_z) / s^2 with w_n^2 = w_c w_z and 2 zeta w_n = w_c
    w_c = 2 * zeta * w_n
    w_z = w_n ** 2 / w_c
    return Loop(kp=w_c, ki=w_z * w_c * 1e-11, ip=1.0, ii=1.0, rp=1.0, cp=cp, r3=1.0, c3=c3,
                ci=1e-11, n=1.0, f_ref=f_ref), w_c, w_z


@pytest.mark.parametrize("zeta", [0.5, 0.707, 1.2])
def test_second_order_type_two(zeta):
    w_n = 2 * math.pi * 1e6
    loop, w_c, w_z = type_two(w_n, zeta)
    assert loop.w_c == pytest.approx(w_c) and loop.w_z == pytest.approx(w_z)
    result = figures(loop, delay=False)

    w_x = math.sqrt((w_c ** 2 + math.sqrt(w_c ** 4 + 4 * w_c ** 2 * w_z ** 2)) / 2)
    a = 1 + 2 * zeta ** 2
    w_3db = w_n * math.sqrt(a + math.sqrt(a ** 2 + 1))
    assert result["f_c"] == pytest.approx(w_x / (2 * math.pi), rel=1e-3)
    assert result["pm_deg"] == pytest.approx(math.degrees(math.atan(w_x / w_z)), abs=0.05)
    assert result["bw"] == pytest.approx(w_3db / (2 * math.pi), rel=1e-3)


def test_design_point_matches_plan():
    result = figures(design_point())
    assert result["pm_deg"] == pytest.approx(65, abs=1)
    assert result["bw"] == pytest.approx(0.98e6, rel=0.02)
    assert result["bw"] / result["f_c"] == pytest.approx(1.6, abs=0.1)


def test_detector_delay_costs_margin():
    loop = design_point()
    with_delay = figures(loop)
    without = figures(loop, delay=False)
    lost = math.degrees(2 * math.pi * with_delay["f_c"] / (2 * loop.f_ref))
    assert without["pm_deg"] - with_delay["pm_deg"] == pytest.approx(lost, rel=0.05)


def test_doubled_gain_moves_bandwidth():
    loop = design_point()
    double = replace(loop, ip=2 * loop.ip, ii=2 * loop.ii)
    assert figures(double)["bw"] / figures(loop)["bw"] > 1.6


def test_step_response_matches_continuous_loop():
    # a fast reference makes the sampled loop continuous: e(t) of a type-II loop
    w_n, zeta, step = 2 * math.pi * 1e6, 0.707, 300e-12
    loop, _, _ = type_two(w_n, zeta, f_ref=2e9, cp=1e-15, c3=1e-18)
    time, error = phase_step_response(loop, step_s=step, n_cycles=8000)
    w_d = w_n * math.sqrt(1 - zeta ** 2)
    expected = -step * np.exp(-zeta * w_n * time) * (
        np.cos(w_d * time) - zeta / math.sqrt(1 - zeta ** 2) * np.sin(w_d * time))
    assert error[0] == pytest.approx(-step)
    assert np.max(np.abs(error - expected)) < 0.02 * step


def test_step_response_settles_and_compares():
    loop = design_point()
    time, error = phase_step_response(loop, step_s=300e-12, n_cycles=800)
    assert error[0] == pytest.approx(-300e-12)
    assert abs(error[-1]) < 3e-12
    assert response_error_pct(time, error, time[:400], error[:400], 300e-12) == pytest.approx(0)
    shifted = error[:400] + 60e-12
    assert response_error_pct(time, error, time[:400], shifted, 300e-12) == pytest.approx(20)


def test_response_comparison_refuses_bad_input():
    time, error = phase_step_response(design_point(), n_cycles=100)
    with pytest.raises(ValueError):
        response_error_pct(time, error, [], [], 300e-12)
    with pytest.raises(ValueError):
        response_error_pct(time, error, time + 1e-6, error, 300e-12)


@pytest.mark.parametrize("amplitude, freq", [(0.01, 3.1e6), (0.02, 787401.6), (0.001, 21.7e6)])
def test_tone_level(amplitude, freq):
    f_sample = 100e6
    k = np.arange(127 * 64)
    phase = amplitude * np.sin(2 * np.pi * freq * k / f_sample + 0.3)
    level, where = worst_tone_dbc(phase, f_sample)
    assert level == pytest.approx(20 * math.log10(amplitude / 2), abs=0.3)
    assert where == pytest.approx(freq, abs=2 * f_sample / len(k))


def test_tone_refuses_short_or_broken_record():
    with pytest.raises(ValueError):
        worst_tone_dbc(np.zeros(10), 100e6)
    with pytest.raises(ValueError):
        worst_tone_dbc(np.full(1000, np.nan), 100e6)


def test_integer_word_has_no_spur():
    level, _ = fractional_spur(design_point(), 0, lambda frac, count: [0] * count)
    assert level < -200


def test_fractional_spur_rejects_short_modulator():
    with pytest.raises(ValueError):
        fractional_spur(design_point(), 5, lambda frac, count: [0] * (count - 1))


def test_pump_mismatch_raises_spur():
    from tools.hkmash import hkmash
    loop = design_point()
    matched, _ = fractional_spur(loop, 13, hkmash)
    skewed = replace(loop, ip_up=1.1 * loop.ip, ip_dn=0.9 * loop.ip,
                     ii_up=1.1 * loop.ii, ii_dn=0.9 * loop.ii)
    assert fractional_spur(skewed, 13, hkmash)[0] > matched + 6


@pytest.mark.parametrize("values", [[3.0, 1.0, 2.0], [1.0, 3.0, 2.0], [2.0, 3.0, 1.0]])
def test_pick_worst_in_any_order(values):
    rows = [{"v": v} for v in values]
    assert pick_worst(rows, key=lambda r: r["v"])["v"] == 1.0
    assert pick_worst(rows, key=lambda r: r["v"], lowest=False)["v"] == 3.0


def test_pick_worst_refuses_nothing():
    with pytest.raises(ValueError):
        pick_worst([], key=lambda r: r)


def test_open_loop_has_two_integrators():
    loop = design_point()
    low = open_loop(loop, np.array([1e2, 1e3]), delay=False)
    assert abs(low[0]) / abs(low[1]) == pytest.approx(100, rel=0.01)


def test_mismatch_with_overlap_settles_to_static_offset():
    # net charge zero: I_up (t + e) = I_dn t, so e = t (I_dn / I_up - 1)
    loop = replace(design_point(), ip_up=36e-6, ip_dn=44e-6, ii_up=1.8e-6, ii_dn=2.2e-6,
                   overlap=150e-12)
    error, _ = simulate(loop, n_cycles=3000)
    assert error[-1] == pytest.approx(150e-12 * (44 / 36 - 1), rel=0.01)
    swapped = replace(loop, ip_up=44e-6, ip_dn=36e-6, ii_up=2.2e-6, ii_dn=1.8e-6)
    assert simulate(swapped, n_cycles=3000)[0][-1] == pytest.approx(-150e-12 * (44 / 36 - 1), rel=0.01)


@pytest.mark.parametrize("offset", [-0.15e-15, 0.1e-15])
def test_offset_charge_moves_the_lock_by_charge_over_gain(offset):
    loop = replace(design_point(), ii_up=2.5e-6, ii_dn=2.0e-6, offset_i=offset, offset_p=0.0)
    error, _ = simulate(loop, n_cycles=4000)
    gain = 2.5e-6 if offset < 0 else 2.0e-6
    assert error[-1] == pytest.approx(-offset / gain, rel=0.01)

    # a swapped sign leaves the lock on the other side
    swapped, _ = simulate(replace(loop, offset_i=-offset), n_cycles=4000)
    assert swapped[-1] * error[-1] < 0
    assert swapped[-1] != pytest.approx(error[-1], rel=0.5)


def test_offset_replaces_the_overlap_mismatch():
    loop = replace(design_point(), ii_up=1.8e-6, ii_dn=2.2e-6, overlap=150e-12, offset_i=0.0, offset_p=0.0)
    error, _ = simulate(loop, n_cycles=3000)
    assert abs(error[-1]) < 0.1e-12


def test_released_loop_starts_from_rest():
    loop = replace(design_point(), ii_up=2e-6, ii_dn=2e-6, offset_i=-0.15e-15, offset_p=0.0)
    held, _ = simulate(loop, n_cycles=6000, step_s=-300e-12, step_cycle=3000)
    released, _ = simulate(loop, n_cycles=6000, step_s=-300e-12, step_cycle=3000, released=True)

    # from its own lock the step lands on the balance point, from rest on zero
    assert held[3000] == pytest.approx(375e-12, rel=0.01)
    assert released[3000] == pytest.approx(300e-12, rel=1e-6)
    assert released[-1] == pytest.approx(75e-12, rel=0.01)


# the proportional filter's measured transimpedance

def network(freq, resistance=8e3, zeros=(-4e6 + 5e6j, -4e6 - 5e6j), poles=(-2e6, -8e6 + 3e6j, -8e6 - 3e6j, -28e6)):
    s = 2j * np.pi * np.asarray(freq)
    value = np.full(s.shape, resistance, dtype=complex)
    for zero in zeros:
        value *= 1 - s / (2 * np.pi * zero)
    for pole in poles:
        value /= 1 - s / (2 * np.pi * pole)
    return value


def as_polynomials(loop):
    """The two-pole filter written as transimpedance coefficients."""
    x_p, x_3 = loop.w_p / FILTER_SCALE, loop.w_3 / FILTER_SCALE
    return (loop.rp,), (1.0, 1 / x_p + 1 / x_3, 1 / (x_p * x_3))


def test_the_transimpedance_fit_finds_a_known_network():
    freq = np.logspace(math.log10(30e3), math.log10(30e6), 31)
    numerator, denominator = fit_transimpedance(freq, network(freq))
    assert numerator[0] == pytest.approx(8e3, rel=1e-6)
    poles = np.sort_complex(np.roots(denominator[::-1]) * FILTER_SCALE / (2 * np.pi))
    assert poles == pytest.approx(np.sort_complex(np.array([-28e6, -8e6 - 3e6j, -8e6 + 3e6j, -2e6])), rel=1e-4)


@pytest.mark.parametrize("damage", ["right half-plane pole", "not finite", "too few points", "far off"])
def test_the_transimpedance_fit_refuses_what_it_cannot_use(damage):
    freq = np.logspace(math.log10(30e3), math.log10(30e6), 31)
    value = network(freq)
    if damage == "right half-plane pole":
        value = network(freq, poles=(-2e6, -8e6 + 3e6j, -8e6 - 3e6j, 28e6))
    elif damage == "not finite":
        value[5] = np.nan
    elif damage == "too few points":
        freq, value = freq[:8], value[:8]
    else:
        value = value * (1 + 0.3 * np.cos(np.arange(value.size)))
    with pytest.raises(ValueError):
        fit_transimpedance(freq, value)


def test_the_two_poles_as_coefficients_give_the_same_loop():
    loop = replace(design_point(), n=7 + 37 / 127, ip_up=38e-6, ip_dn=42e-6, overlap=150e-12)
    numerator, denominator = as_polynomials(loop)
    written = replace(loop, prop_numerator=numerator, prop_denominator=denominator)
    for name, value in figures(loop).items():
        assert figures(written)[name] == pytest.approx(value, rel=1e-9)
    y = hkmash.sequence(37, 60)
    for pulses in (False, True):
        error, phase = simulate(loop, y=y, frac=37, step_s=-300e-12, released=True, pulses=pulses)
        same_error, same_phase = simulate(written, y=y, frac=37, step_s=-300e-12, released=True, pulses=pulses)
        assert same_error == pytest.approx(error, rel=1e-6, abs=1e-17)
        assert same_phase == pytest.approx(phase, rel=1e-6, abs=1e-12)


def fine_step_loop(loop, y, frac, divider_start, step_s, cycles, dt=1e-12):
    """The same loop by brute force: the detector's UP and DN set by the reference edge and by the
    vco phase crossing each divider count, both cleared the overlap after the later, and the
    currents held over steps of dt. Returns the detector error and the excess phase at each
    reference edge."""
    a, b_int, b_prop, filter_c = _dynamics(loop)
    inputs = np.column_stack([b_int, b_prop])
    period = 1 / loop.f_ref
    steps = int(round(period / dt))
    transition, drive = _expm(a * dt), _input_integral(a, inputs)(dt)
    f0 = loop.n * loop.f_ref
    levels = divider_start + np.cumsum(np.asarray(y, dtype=float) - frac / 127) - f0 * step_s
    up_current = np.array([loop.ii_up, loop.ip_up])
    dn_current = np.array([loop.ii_dn, loop.ip_dn])

    state = np.zeros(len(a))
    errors, phases = [], []
    divider = 0
    up_at = dn_at = None
    for tick in range(-steps // 2, cycles * steps):
        time = tick * dt
        if tick % steps == 0 and tick >= 0:
            up_at = time
            phases.append(state[-1])

        # divider edge k when the vco phase passes its count
        if divider < cycles and f0 * time + state[-1] >= f0 * divider * period + levels[divider]:
            dn_at = time
            errors.append(time - divider * period)
            divider += 1

        up = up_at is not None
        dn = dn_at is not None
        if up and dn and time >= max(up_at, dn_at) + loop.overlap:
            up_at = dn_at = None
            up = dn = False
        state = transition @ state + drive @ (up * up_current - dn * dn_current)
    return np.array(errors), np.array(phases)


def test_the_pulses_in_time_follow_a_fine_time_step():
    loop = replace(design_point(), n=7 + 37 / 127, ip_up=38e-6, ip_dn=42e-6, ii_up=1.9e-6, ii_dn=2.1e-6,
                   overlap=150e-12)
    sequence = hkmash.sequence(37, 40)
    start = hkmash.divider_phase(sequence, 37)[30] - hkmash.phase_mean(37, True)
    y = sequence[30:38]
    fine_error, fine_phase = fine_step_loop(loop, y, 37, start, -300e-12, len(y))
    assert np.any(fine_error < -500e-12) and np.any(fine_error > 500e-12)

    error, phase = simulate(loop, y=y, frac=37, step_s=-300e-12, released=True, divider_start=start, pulses=True)
    frequency = np.diff(phase) * loop.f_ref
    fine_frequency = np.diff(fine_phase) * loop.f_ref
    assert error == pytest.approx(fine_error, abs=2e-12)
    assert np.max(np.abs(frequency - fine_frequency)) < 0.01 * np.max(np.abs(fine_frequency))

    # charges as impulses at the reference edge miss the same loop by several times as much
    _, impulse_phase = simulate(loop, y=y, frac=37, step_s=-300e-12, released=True, divider_start=start)
    impulse_miss = np.max(np.abs(np.diff(impulse_phase) * loop.f_ref - fine_frequency))
    assert impulse_miss > 3 * np.max(np.abs(frequency - fine_frequency))
