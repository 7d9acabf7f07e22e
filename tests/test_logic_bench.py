import importlib.util
import math
import os

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
spec = importlib.util.spec_from_file_location("logic_bench", os.path.join(ROOT, "benches", "logic.py"))
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

VDD = 1.8
V_MID = 0.9


def design_parameters(kp=100e6, ki=100e6, code_current=8e-6):
    """A ring, pumps and filter at the architecture's design point, with straight tuning curves."""
    params = bench.Parameters(vdd=VDD, v_lo=0.54, v_mid=V_MID, v_hi=1.26, v_ref=V_MID, bias_start=1e-6)
    grid = np.arange(0, VDD + 1e-9, 0.05)
    params.sweep = list(grid)
    params.middle_index = int(np.argmin(abs(grid - V_MID)))
    for code in range(bench.CODES):
        params.cp_up[code] = [code * code_current] * len(grid)
        params.cp_dn[code] = [code * code_current] * len(grid)
    params.ci_up = [2e-6] * len(grid)
    params.ci_dn = [2e-6] * len(grid)
    params.ci_up_mid = params.ci_dn_mid = 2e-6
    w_c = bench.calibration.CROSSOVER
    rp = w_c * 7 / (kp * 40e-6)
    params.lpf = {"ci": ki * 2e-6 / (w_c / 5 * kp * 40e-6 * rp), "rp": rp, "cp": 1 / (6 * w_c * rp),
                  "r3": 10e3, "c3": 1 / (15 * w_c * 10e3)}
    params.lpf["cp_loop"] = params.lpf["cp"]
    params.lpf["c3_loop"] = params.lpf["c3"]
    for band in range(bench.BANDS):
        centre = 400e6 * 1.11 ** band
        params.curves[band] = bench.BandCurve((0.4, V_MID, 1.4), (centre - 0.5 * ki, centre, centre + 0.5 * ki), kp)
    return params


# constants of the logic

COUNTS = {"bias_wait": 256, "preset_hold": 32, "band_settle": 4, "search_window": 64, "band_window": 16,
          "gain_settle": 32, "gain_window": 128, "gain_windows": 2, "cal_code": 5, "gain_target": 330,
          "lock_window": 64, "lock_windows": 4, "ref_timeout": 16, "code_steps": 17}


def test_the_rtl_holds_every_constant_the_cases_need():
    constants = bench.sequence.counts(names=bench.CONSTANTS)
    assert set(constants) >= set(COUNTS)
    assert constants["search_window"] in (64, 128)


# waveform measurements

def test_settling_time_of_an_exponential():
    time = np.linspace(0, 60e-6, 60001)
    wave = 10e-6 * (1 - np.exp(-time / 1e-6))
    assert bench.settling_time(time, wave) == pytest.approx(1e-6 * math.log(20), rel=2e-3)
    late = 10e-6 * (1 - np.exp(-time / 2e-6))
    assert bench.settling_time(time, late) == pytest.approx(2e-6 * math.log(20), rel=2e-3)


def test_an_output_that_ends_at_zero_never_settles():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(bench.BenchError):
        bench.settling_time(time, np.exp(-time / 1e-8) * 1e-5 - 1e-5 * np.exp(-100))
    with pytest.raises(bench.BenchError):
        bench.settling_time(time[:2], time[:2])


def test_step_time_constant_rising_and_falling():
    time = np.linspace(0, 3e-6, 30001)
    start, tau = 1e-6, 0.25e-6
    after = np.where(time < start, 0.54, 0.9 - 0.36 * np.exp(-(time - start) / tau))
    assert bench.step_time_constant(time, after, start, 0.54, 0.9) == pytest.approx(tau, rel=1e-3)
    falling = np.where(time < start, 1.26, 0.9 + 0.36 * np.exp(-(time - start) / (2 * tau)))
    assert bench.step_time_constant(time, falling, start, 1.26, 0.9) == pytest.approx(2 * tau, rel=1e-3)


def test_a_step_that_stops_short_fails():
    time = np.linspace(0, 3e-6, 3001)
    stuck = np.where(time < 1e-6, 0.54, 0.6)
    with pytest.raises(bench.BenchError):
        bench.step_time_constant(time, stuck, 1e-6, 0.54, 0.9)


def test_readiness_is_the_share_of_the_final_value():
    time = np.linspace(0, 4e-6, 401)
    wave = np.clip((time - 1e-6) / 1e-6, 0, 1) * 20e-6
    grid, ready = bench.readiness(time, wave, 4e-6, points=5)
    assert list(grid) == pytest.approx([0, 1e-6, 2e-6, 3e-6, 4e-6])
    assert list(ready) == pytest.approx([0, 0, 1, 1, 1], abs=1e-9)


# ring model

def test_curve_through_three_points():
    vint = (0.4, 0.9, 1.4)
    freq = tuple(600e6 + 100e6 * (v - 0.9) + 80e6 * (v - 0.9) ** 2 for v in vint)
    a, b, c = bench.curve_coefficients(vint, freq)
    assert (a, b, c) == pytest.approx((600e6, 100e6, 80e6))
    curve = bench.BandCurve(vint, freq, 150e6)
    for v, f in zip(vint, freq):
        assert bench.ring_frequency(curve, v, V_MID, V_MID) == pytest.approx(f)


def test_curve_is_straight_beyond_its_points_and_follows_vprop():
    curve = bench.BandCurve((0.4, 0.9, 1.4), (550e6, 600e6, 670e6), 150e6)
    slope_top = bench.integral_gain(curve, 1.4)
    assert slope_top == pytest.approx(160e6)
    assert bench.ring_frequency(curve, 1.8, V_MID, V_MID) == pytest.approx(670e6 + 0.4 * slope_top)
    assert bench.ring_frequency(curve, 0.9, 1.0, V_MID) == pytest.approx(615e6)
    assert bench.ring_frequency(curve, 0.9, 0.8, V_MID) == pytest.approx(585e6)
    assert bench.ring_frequency(curve, 0.9, V_MID, V_MID, scale=0.99) == pytest.approx(594e6)


def test_a_falling_or_unordered_curve_fails():
    with pytest.raises(bench.BenchError):
        bench.curve_coefficients((0.4, 0.9, 1.4), (600e6, 590e6, 650e6))
    with pytest.raises(bench.BenchError):
        bench.curve_coefficients((0.9, 0.4, 1.4), (550e6, 600e6, 650e6))
    with pytest.raises(bench.BenchError):
        bench.curve_coefficients((0.4, 0.9), (550e6, 600e6))
    # rises at its points but bends back below the first
    with pytest.raises(bench.BenchError):
        bench.curve_coefficients((0.4, 0.9, 1.4), (600e6, 601e6, 700e6))


def test_curve_from_ring_points():
    point = bench.ringmeas.Point
    points = [point(0.4, V_MID, 550e6, 0.125, 0), point(V_MID, V_MID, 600e6, 0.125, 0),
              point(1.4, V_MID, 670e6, 0.125, 0), point(V_MID, V_MID + 0.25, 640e6, 0.125, 0)]
    curve = bench.curve_from(points)
    assert curve.kp == pytest.approx(160e6)
    assert curve.freq == (550e6, 600e6, 670e6)
    backwards = points[:3] + [point(V_MID, V_MID + 0.25, 580e6, 0.125, 0)]
    with pytest.raises(bench.BenchError):
        bench.curve_from(backwards)
    with pytest.raises(bench.BenchError):
        bench.curve_from(points[:3])


def test_expected_count():
    assert bench.expected_count(700e6, 64) == pytest.approx(112)
    assert bench.expected_count(1.65e9, 128) == pytest.approx(528)
    assert bench.expected_count(700e6, 64, ratio=8) == pytest.approx(56)
    with pytest.raises(bench.BenchError):
        bench.expected_count(700e6, 0)


def test_lock_control_finds_the_target():
    curve = bench.BandCurve((0.4, 0.9, 1.4), (550e6, 600e6, 670e6), 150e6)
    control = bench.lock_control(curve, 640e6, V_MID, V_MID, VDD)
    assert bench.ring_frequency(curve, control, V_MID, V_MID) == pytest.approx(640e6, rel=1e-9)
    assert 0.9 < control < 1.4
    assert bench.lock_control(curve, 2e9, V_MID, V_MID, VDD) is None


# calibration

def test_design_product_and_code():
    assert bench.design_product(7) == pytest.approx(2 * math.pi * 0.509e6 * 7)
    params = design_parameters()
    # the design point is 40 uA at code 5
    assert bench.expected_code(params, 8, 7, 5) == pytest.approx(5)
    assert bench.expected_code(params, 8, 7, 5, rp_scale=1.25) == pytest.approx(4)
    assert bench.expected_code(params, 8, 7, 5, kp_scale=0.5) == pytest.approx(10)
    assert bench.compliance_scale(params, 8, 5) == pytest.approx(5 / bench.COMPLIANCE_CODE)


def test_loop_figures_at_the_design_point():
    params = design_parameters()
    band = next(band for band, curve in params.curves.items() if curve.freq[0] < 700e6 < curve.freq[2])
    result = bench.loop_figures(params, band, 5, 700e6)
    assert result["f_c"] == pytest.approx(0.509e6, rel=0.1)
    assert 0.75e6 < result["bw"] < 1.0e6
    assert result["pm_deg"] > 55
    assert bench.inside_limits(result)
    wide = bench.loop_figures(params, band, 15, 700e6)
    assert wide["bw"] > 2 * result["bw"]
    assert not bench.inside_limits(wide)


def test_reachable_top_counts_the_proportional_lift():
    params = design_parameters()
    curve = params.curves[8]
    lift = 8 * 8e-6 * params.lpf["rp"]
    expected = bench.ring_frequency(curve, VDD, V_MID + lift, V_MID)
    assert bench.reachable_top(params, 8, 8) == pytest.approx(expected)
    assert bench.reachable_top(params, 8, 15) > bench.reachable_top(params, 8, 1)


# testbench files and figures

def test_parameter_task_holds_every_model(tmp_path):
    params = design_parameters()
    params.ready_time = list(np.linspace(0, 4e-6, bench.READINESS_POINTS))
    params.ready_pump = [1.0] * bench.READINESS_POINTS
    params.ready_ref = [1.0] * bench.READINESS_POINTS
    params.preset_tau = 0.25e-6
    text = bench.parameter_task(params)
    assert "probe_ring.coefficient_a[15]" in text
    assert "pumps.prop_dn[15][36]" in text
    assert "bias.ready_reference[39]" in text
    assert f"filter.r_preset = {0.25e-6 / params.lpf['ci']:.9e};" in text
    params.sweep[3] += 0.01
    with pytest.raises(bench.BenchError):
        bench.parameter_task(params)


def test_case_task_refuses_an_overflowing_count():
    params = design_parameters()
    text = bench.case_task(params, COUNTS)
    assert "monitor_window = 64;" in text
    rate = bench.ring_frequency(params.curves[3], V_MID, V_MID, V_MID) / (4 * 100e6)
    assert f"expected_rate[3] = {rate:.9e};" in text

    # the short bands: 1 % below 700 MHz and below 7 + 37/127 times the reference at the rail, and 0.3 % below
    rail = bench.ring_frequency(params.curves[3], VDD, V_MID, V_MID)
    assert f"short_scale[3] = {0.99 * 700e6 / rail:.9e};" in text
    assert f"short_frac_scale[3] = {0.99 * (7 + 37 / 127) * 100e6 / rail:.9e};" in text
    assert f"slight_scale[3] = {0.997 * 700e6 / rail:.9e};" in text
    assert "short_frac = 37;" in text
    params.curves[15] = bench.BandCurve((0.4, 0.9, 1.4), (3.0e9, 3.2e9, 3.4e9), 300e6)
    with pytest.raises(bench.BenchError, match="10-bit"):
        bench.case_task(params, COUNTS)


LOG = """case_illegal_word = 1
monitor_error_max = 0.75
ref_loss_flag = 1
no_band_flag = 1
case_band_short = 1
short_railed_mhz = 700.0
short_lag_ns = 3.7
short_locked_cycles = -1
case_band_short_frac = 1
short_frac_locked_cycles = -1
slight_lag_ns = 1.1
slight_locked_cycles = 900
reach_railed_mhz = 680.1
reach_locked_cycles = -1
case_slow_bias = 1
slow_bias_error_max = 0.6
search_700_band = {band}
search_700_code = 5
lock_700_lag_ns = 0.05
spread_band = {band}
spread_code = 4
spread_released = 1
compliance_band = {band}
compliance_code = 14
compliance_released = 1
compliance_ratio_min = 0.99
compliance_locked = 1
divider_illegal = 0
simulated_us = 135.5
case_word_ip_zero = 1
case_word_nint_above = 1
case_word_frac_above = 1
case_word_busy_ctrl = 1
case_word_busy_nint = 1
case_word_busy_frac = 0
case_word_busy_band = 1
case_word_busy_ip = 1
case_word_stop = 1
case_word_restart = 1
"""


def test_judge_reads_and_decides():
    params = design_parameters()
    band = next(band for band, curve in params.curves.items() if curve.freq[0] < 700e6 < curve.freq[2])
    constants = COUNTS
    result = bench.judge(LOG.format(band=band), params, constants)
    assert result["monitor_error_max"] == 0.75
    assert result["case_band_short"] == 1 and result["case_band_short_frac"] == 1
    assert result["short_lag_ns"] == 3.7 and result["slight_locked_cycles"] == 900
    assert result["case_spread"] == 1
    assert result["case_compliance"] == 1
    assert result["compliance_expected_code"] == pytest.approx(bench.COMPLIANCE_CODE)
    assert 0.75 < result["nominal_bw_mhz"] < 1.0
    assert all(result[name] == (0 if name == "case_word_busy_frac" else 1) for name in bench.WORD_CASES)

    # a code one step off passes, two steps off fails, as do a pump out of compliance and a wild spread code
    assert bench.judge(LOG.format(band=band).replace("compliance_code = 14", "compliance_code = 13"),
                       params, constants)["case_compliance"] == 1
    assert bench.judge(LOG.format(band=band).replace("compliance_code = 14", "compliance_code = 12"),
                       params, constants)["case_compliance"] == 0
    assert bench.judge(LOG.format(band=band).replace("ratio_min = 0.99", "ratio_min = 0.9"),
                       params, constants)["case_compliance"] == 0
    assert bench.judge(LOG.format(band=band).replace("spread_code = 4", "spread_code = 15"),
                       params, constants)["case_spread"] == 0


def test_judge_fails_on_a_missing_figure_or_a_bad_ratio():
    params = design_parameters()
    constants = COUNTS
    with pytest.raises(bench.spice.SimulationError):
        bench.judge(LOG.format(band=8).replace("no_band_flag = 1\n", ""), params, constants)
    with pytest.raises(bench.spice.SimulationError):
        bench.judge(LOG.format(band=8).replace("case_word_stop = 1\n", ""), params, constants)
    with pytest.raises(bench.BenchError):
        bench.judge(LOG.format(band=8).replace("divider_illegal = 0", "divider_illegal = 3"), params, constants)
