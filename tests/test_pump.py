import importlib.util
import math
import os
import subprocess
import sys

import numpy as np
import pytest

from tools import pumpmeas

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
spec = importlib.util.spec_from_file_location("pump_bench", os.path.join(ROOT, "benches", "pump.py"))
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)
F_REF = 100e6


def ripple(amplitude, phase=0.0, cycles=30, drift=0.0):
    time = np.linspace(0, cycles / F_REF, cycles * 200 + 1)
    wave = 0.9 + drift * time + amplitude * np.cos(2 * math.pi * F_REF * time + phase)
    # a second harmonic that must not leak into the first
    wave += 3 * amplitude * np.cos(4 * math.pi * F_REF * time)
    return time, wave


def test_first_harmonic_of_known_ripple():
    time, wave = ripple(1e-3, phase=0.7, drift=2e3)
    harmonic = pumpmeas.first_harmonic(time, wave, F_REF, 20)
    assert abs(harmonic) == pytest.approx(1e-3, rel=0.01)
    assert np.angle(harmonic) == pytest.approx(0.7, abs=0.02)


def test_spur_of_known_ripple():
    # 1 mV at 100 MHz/V is 100 kHz of deviation, a modulation index of 1e-3 and sidebands at 5e-4
    time, wave = ripple(1e-3)
    harmonic = pumpmeas.first_harmonic(time, wave, F_REF, 20)
    spur = pumpmeas.spur_dbc(100e6, harmonic, 100e6, 0j, F_REF)
    assert spur == pytest.approx(20 * math.log10(5e-4), abs=0.1)


def test_spur_adds_both_ports_as_phasors():
    same = pumpmeas.spur_dbc(100e6, 1e-3, 100e6, 1e-3, F_REF)
    opposed = pumpmeas.spur_dbc(100e6, 1e-3, 100e6, -0.5e-3, F_REF)
    assert same == pytest.approx(20 * math.log10(1e-3), abs=0.01)
    assert opposed == pytest.approx(20 * math.log10(2.5e-4), abs=0.01)


def test_short_trace_fails():
    time, wave = ripple(1e-3, cycles=5)
    with pytest.raises(pumpmeas.InputError):
        pumpmeas.first_harmonic(time, wave, F_REF, 20)


def test_no_ripple_fails():
    with pytest.raises(pumpmeas.InputError):
        pumpmeas.spur_dbc(100e6, 0j, 100e6, 0j, F_REF)


def test_mismatch_in_both_orders():
    up = np.array([40e-6, 40e-6, 40e-6])
    down = np.array([-40e-6, -42e-6, -39e-6])
    expected = 2e-6 / 41e-6 * 100
    assert pumpmeas.mismatch_pct(up, down) == pytest.approx(expected, rel=1e-6)
    assert pumpmeas.mismatch_pct(down, up) == pytest.approx(expected, rel=1e-6)
    assert pumpmeas.mismatch_pct(up, up) == 0


def test_mismatch_of_dead_pump_fails():
    with pytest.raises(pumpmeas.InputError):
        pumpmeas.mismatch_pct([0.0, 0.0], [0.0, 0.0])
    with pytest.raises(pumpmeas.InputError):
        pumpmeas.mismatch_pct([1e-6, 1e-6], [1e-6])


def test_static_offset_sign():
    ref = np.arange(10) * 10e-9
    assert pumpmeas.static_offset(ref, ref + 30e-12, 10e-9) == pytest.approx(30e-12)
    assert pumpmeas.static_offset(ref, ref - 30e-12, 10e-9) == pytest.approx(-30e-12)


def test_slipping_loop_fails():
    ref = np.arange(20) * 10e-9
    div = np.arange(20) * 10.01e-9
    with pytest.raises(pumpmeas.InputError):
        pumpmeas.static_offset(ref, div, 10e-9)


def test_phase_errors_sign_and_window():
    ref = np.arange(10) * 10e-9
    div = ref + np.array([0.5, -1.5, 2.0, 0.0, 0.3, -0.3, 1.0, 1.0, -2.0, 0.1]) * 1e-9
    errors = pumpmeas.phase_errors(ref, div, 15e-9, 55e-9, 10e-9)
    assert errors == pytest.approx([2.0e-9, 0.0, 0.3e-9, -0.3e-9])
    assert pumpmeas.phase_errors(div, ref, 15e-9, 55e-9, 10e-9)[0] == pytest.approx(-2.0e-9, abs=1e-12)


def test_phase_errors_without_edges_fail():
    with pytest.raises(pumpmeas.InputError):
        pumpmeas.phase_errors(np.arange(5) * 10e-9, np.zeros(0), 0, 50e-9, 10e-9)
    with pytest.raises(pumpmeas.InputError):
        pumpmeas.phase_errors(np.arange(5) * 10e-9, np.arange(5) * 10e-9, 60e-9, 90e-9, 10e-9)


def test_phase_errors_of_a_lost_edge_fail():
    ref = np.arange(5) * 10e-9
    div = ref + 5.5e-9
    with pytest.raises(pumpmeas.InputError):
        pumpmeas.phase_errors(ref, div[:2], 15e-9, 45e-9, 10e-9)


def test_charge_ratio_of_a_linear_pump():
    # 40 cycles of 300 ps at 24 uA add 288 fC over an offset of -40 fC
    still = np.array([1e-9, -1e-9] * 20)
    step = still + 300e-12
    assert pumpmeas.charge_ratio(248e-15, -40e-15, 24e-6, step, still) == pytest.approx(1.0)
    assert pumpmeas.charge_ratio(-328e-15, -40e-15, 24e-6, still - 300e-12, still) == pytest.approx(1.0)
    assert pumpmeas.charge_ratio(536e-15, -40e-15, 24e-6, step, still) == pytest.approx(2.0)


def test_charge_ratio_without_step_or_current_fails():
    still = np.array([1e-9, -1e-9])
    with pytest.raises(pumpmeas.InputError):
        pumpmeas.charge_ratio(1e-15, 0.0, 24e-6, still, still)
    with pytest.raises(pumpmeas.InputError):
        pumpmeas.charge_ratio(1e-15, 0.0, 0.0, still + 1e-9, still)
    with pytest.raises(pumpmeas.InputError):
        pumpmeas.charge_ratio(1e-15, 0.0, float("nan"), still + 1e-9, still)


def test_replay_errors_carry_the_step_over_the_modulator_phase():
    still = bench.replay_errors(0.0)
    step = bench.replay_errors(300e-12)
    counted = slice(bench.REPLAY_WARM, None)
    assert still.size == bench.REPLAY_WARM + bench.REPLAY_CYCLES
    assert still[counted].mean() == pytest.approx(0.0, abs=1e-15)
    assert (step - still)[counted] == pytest.approx(np.full(bench.REPLAY_CYCLES, 300e-12))
    assert np.all(step[:bench.REPLAY_WARM] == still[:bench.REPLAY_WARM])
    # each cycle the divider phase moves by y - F/127 VCO periods
    vco = 1 / (F_REF * (bench.REPLAY_N + bench.REPLAY_FRAC / 127))
    moves = np.diff(still) / vco + bench.REPLAY_FRAC / 127
    assert np.all(np.abs(moves - np.round(moves)) < 1e-6)
    assert 0.5e-9 < np.ptp(still) < 6e-9


def calibration_log(up_v, dn_v, up_i, dn_i):
    return "\n".join([
        "rest_v = 0.9", f"up_v = {up_v}", f"dn_v = {dn_v}", f"up_i = {up_i}", f"dn_i = {dn_i}",
        "vref_up = 0.9", "vref_dn = 0.9", "integral_charge = 1e-19", ""])


def test_calibration_swing_against_ip_rp(monkeypatch, tmp_path):
    corner = type("Corner", (), {"folder": tmp_path, "vdd": 1.8})()
    currents = {bench.IP_CODE: {"p": (40e-6, 40e-6), "i": (2e-6, 2e-6)}}
    # 40 uA into 6.6 kohm each way, then an UP side that delivers only 36 uA at its end
    monkeypatch.setattr(bench.spice, "run", lambda *args, **kwargs: calibration_log(1.164, 0.636, 40e-6, -40e-6))
    monkeypatch.setattr(bench, "calibration_deck", lambda corner: "")
    figures = bench.calibration(corner, currents)
    assert figures["cal_vpf_up_v"] == pytest.approx(0.264)
    assert figures["cal_vpf_dn_v"] == pytest.approx(0.264)
    assert figures["cal_ip_rp_v"] == pytest.approx(0.264)
    assert figures["cal_swing_ratio_up"] == pytest.approx(1.0)
    monkeypatch.setattr(bench.spice, "run", lambda *args, **kwargs: calibration_log(1.1376, 0.636, 36e-6, -40e-6))
    figures = bench.calibration(corner, currents)
    assert figures["cal_swing_ratio_up"] == pytest.approx(0.9)
    assert figures["cal_swing_ratio_dn"] == pytest.approx(1.0)


def test_calibration_the_wrong_way_or_unmeasured_fails(monkeypatch, tmp_path):
    corner = type("Corner", (), {"folder": tmp_path, "vdd": 1.8})()
    currents = {bench.IP_CODE: {"p": (40e-6, 40e-6), "i": (2e-6, 2e-6)}}
    monkeypatch.setattr(bench, "calibration_deck", lambda corner: "")
    monkeypatch.setattr(bench.spice, "run", lambda *args, **kwargs: calibration_log(0.636, 1.164, -40e-6, 40e-6))
    with pytest.raises(pumpmeas.InputError):
        bench.calibration(corner, currents)
    monkeypatch.setattr(bench.spice, "run", lambda *args, **kwargs: "rest_v = 0.9\n")
    with pytest.raises(bench.spice.SimulationError):
        bench.calibration(corner, currents)


def test_bench_without_environment_fails():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "benches/pump.py"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert " = " not in result.stdout


def balance_table(path, lag=120e-12, vprop=(60e-6, 0.4), vint=(8e-6, -1.1), vpf=(300e-6, 0.9), drift=0.0):
    """A servo run's last cycles: div lag behind ref, known ripple on each filter node, and the held charge."""
    cycles = bench.RIPPLE_CYCLES + 1
    time = np.linspace(0, cycles / F_REF, cycles * 400 + 1) + 3e-7
    columns = {"time": time}
    for node, delay in (("v(ref)", 1.04e-9), ("v(div)", 1.04e-9 + lag)):
        columns[node] = 0.9 * (1 + np.tanh(30 * np.sin(2 * math.pi * F_REF * (time - delay))))
    for node, (amplitude, phase) in (("v(vpf)", vpf), ("v(vprop)", vprop), ("v(vint)", vint)):
        columns[node] = 0.9 + amplitude * np.cos(2 * math.pi * F_REF * time + phase)
    columns["v(held)"] = -0.47 + drift * (time - time[0]) * F_REF
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    np.savetxt(path, rows, header=" ".join(names), comments="")


def balance_reading(module, monkeypatch, tmp_path, **wave):
    corner = type("Corner", (), {"folder": tmp_path, "vdd": 1.8, "preamble": lambda self, title: title + "\n"})()
    currents = {module.IP_CODE: {"p": (40e-6, 40e-6), "i": (1.9e-6, 1.9e-6)}}

    def servo_run(folder, name, deck, outputs=()):
        balance_table(tmp_path / "balance.dat", **wave)
        return ""

    monkeypatch.setattr(module.spice, "run", servo_run)
    return module.balanced_ripple(corner, 138e6, 174e6, currents)


def known_spur(vprop=(60e-6, 0.4), vint=(8e-6, -1.1)):
    phasor = [amplitude * complex(math.cos(phase), math.sin(phase)) for amplitude, phase in (vprop, vint)]
    return pumpmeas.spur_dbc(138e6, phasor[0], 174e6, phasor[1], F_REF)


def test_balance_reading_of_known_ripple(monkeypatch, tmp_path):
    figures = balance_reading(bench, monkeypatch, tmp_path)
    assert figures["ref_spur_dbc"] == pytest.approx(known_spur(), abs=0.1)
    assert figures["vprop_ripple_uv"] == pytest.approx(60, rel=0.01)
    assert figures["balance_offset_ps"] == pytest.approx(120, abs=1)


def test_balance_reading_off_its_balance_point_fails(monkeypatch, tmp_path):
    # a held charge still climbing by 0.002 fC a cycle is 1 ps a cycle at 1.9 uA
    with pytest.raises(pumpmeas.InputError, match="off its balance point"):
        balance_reading(bench, monkeypatch, tmp_path, drift=0.002)


# deliberate test bugs: each pair turns a line of the bench into a wrong reading of the ripple
WRONG_READINGS = {
    "ripple doubled": ("return tuple(pumpmeas.first_harmonic(", "return tuple(2 * pumpmeas.first_harmonic("),
    "ripple from vpf": ('for node in ("v(vprop)", "v(vint)"))', 'for node in ("v(vpf)", "v(vint)"))'),
}


@pytest.mark.parametrize("bug", sorted(WRONG_READINGS))
def test_a_wrong_balance_reading_misses_the_known_spur(bug, monkeypatch, tmp_path):
    original, planted = WRONG_READINGS[bug]
    source = open(os.path.join(ROOT, "benches", "pump.py")).read()
    assert source.count(original) == 1
    copy = tmp_path / "pump_planted.py"
    copy.write_text("# deliberate test bug: " + bug + "\n" + source.replace(original, planted))
    planted_spec = importlib.util.spec_from_file_location("pump_planted", copy)
    module = importlib.util.module_from_spec(planted_spec)
    planted_spec.loader.exec_module(module)
    figures = balance_reading(module, monkeypatch, tmp_path)
    assert abs(figures["ref_spur_dbc"] - known_spur()) > 3


def test_balance_deck_servo_moves_the_divider_against_the_charge():
    corner = type("Corner", (), {"vdd": 1.8, "preamble": lambda self, title: title + "\n"})()
    deck = bench.balance_deck(corner, 2e-6)
    # 0.5 of the step that balances 2 uA, per fC held: 250 ps/fC, and a positive charge moves div earlier
    assert ".param servo=2.5e-10" in deck
    assert "time - 1.04n + servo*v(held)" in deck
    assert "xcpi vdda 0 upi upib dni dnib ib_cpi outi cp_i" in deck and "vmeasi outi vint 0" in deck
    # breakpoints every 100 ps from 600 ps ahead of the ref edge at 1 ns
    assert "vgrid0 grid0 0 pulse(0 1 4e-10 100p 100p 100p {1/fref})" in deck
    assert "vgrid1 grid1 0 pulse(0 1 8e-10 100p 100p 100p {1/fref})" in deck


def test_ring_gains_from_the_four_steps(monkeypatch):
    # 10 MHz and 7 MHz across the 0.1 V spans of vint and vprop
    frequencies = {(0.95, 0.9): 555e6, (0.85, 0.9): 545e6, (0.9, 0.95): 553.5e6, (0.9, 0.85): 546.5e6}
    asked = []

    def measure(band, points, folder, **options):
        asked.extend(points)
        return [bench.ringmeas.Point(vint, vprop, frequencies[(round(vint, 3), round(vprop, 3))], 0.125, 1e-3)
                for vint, vprop in points]

    monkeypatch.setattr(bench.ringmeas, "measure", measure)
    k_proportional, k_integral = bench.ring_gains("unused", 1.8)
    assert [(round(vint, 3), round(vprop, 3)) for vint, vprop in asked] == list(frequencies)
    assert k_integral == pytest.approx(100e6)
    assert k_proportional == pytest.approx(70e6)
