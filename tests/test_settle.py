import importlib.util
import os
import sys
from pathlib import Path

import numpy as np
import pytest

from model import ring as ring_model
from tools import loopmeas

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))
spec = importlib.util.spec_from_file_location("settle_bench", ROOT / "benches" / "settle.py")
settle = importlib.util.module_from_spec(spec)
spec.loader.exec_module(settle)

import test_loopmeas  # noqa: E402

VDD = 1.8


def square(time, rises, high, edge=20e-12):
    """A clock of the given rising edges and high time, with linear edges."""
    wave = np.zeros_like(time)
    for rise in rises:
        wave += np.clip((time - rise) / edge, 0, 1) - np.clip((time - rise - high) / edge, 0, 1)
    return VDD * wave


# behavioural divider

def run_states(table, presented, edges):
    """Clock the d_state table over edges, the logic presenting presented[k] after the k-th output
    rise; returns the edges at which the output rises."""
    states = {}
    current = None
    for line in table.splitlines():
        fields = line.split()
        if fields[1] in ("0s", "1s"):
            current = int(fields[0])
            states[current] = {"out": fields[1] == "1s", "next": []}
            fields = fields[2:]
        states[current]["next"].append((fields[:4], int(fields[-1])))
    state = 1
    rises = []
    for edge in range(edges):
        word = presented[min(len(rises), len(presented) - 1)]
        bits = [str((word >> bit) & 1) for bit in (3, 2, 1, 0)]
        for pattern, target in states[state]["next"]:
            if all(p in ("x", b) for p, b in zip(pattern, bits)):
                state = target
                break
        else:
            raise AssertionError(f"no transition from state {state} for {bits}")
        if states[state]["out"]:
            rises.append(edge)
    return rises


def test_divider_counts_each_ratio_one_cycle_late():
    presented = [7, 4, 11, 3, 12, 8, 5, 7, 9]
    rises = run_states(settle.divider_states(), presented, 100)
    # the word presented after rise k sets the cycle from rise k + 1 to k + 2
    assert list(np.diff(rises))[:8] == presented[:8]


def test_divider_outside_range_counts_differently_from_its_bits():
    for word, counted in ((2, 3), (15, 12)):
        rises = run_states(settle.divider_states(), [word], 40)
        assert set(np.diff(rises)) == {counted}


def test_divider_output_is_high_for_one_period():
    table = settle.divider_states()
    high = [line.split()[0] for line in table.splitlines() if " 1s " in line]
    assert all(int(state) > 20 for state in high)


# logic pins

WRAPPER = """
module gonlane_cosim (input logic [5:0] din, output logic [6:0] dout);
    logic [3:0] d;
    logic locked, loop_en;
    logic [7:0] reg_rdata;
    gonlane_logic logic_top (
        .clk_ref(din[0]),
        .clk_div(din[1]),
        .reg_addr(din[5:2]),
        .d(d), .locked(locked), .loop_en(loop_en));
    assign dout = {d, locked, loop_en};
endmodule
"""


def test_wrapper_pins_run_from_the_top_bit():
    inputs, outputs = settle.wrapper_pins(WRAPPER)
    assert inputs == ["reg_addr3", "reg_addr2", "reg_addr1", "reg_addr0", "clk_div", "clk_ref"]
    assert outputs == ["d3", "d2", "d1", "d0", "locked", "loop_en"]


def test_project_wrapper_is_read():
    inputs, outputs = settle.wrapper_pins((ROOT / "cosim" / "gonlane_cosim.sv").read_text())
    assert inputs[-2:] == ["clk_div", "clk_ref"] and len(inputs) == 16
    assert outputs[:4] == ["d3", "d2", "d1", "d0"] and "loop_en" in outputs


def test_garbled_wrapper_fails():
    with pytest.raises(settle.BenchError):
        settle.wrapper_pins(WRAPPER.replace("assign dout", "assign dummy"))
    with pytest.raises(settle.BenchError):
        settle.wrapper_pins(WRAPPER.replace("logic locked, loop_en;", "logic locked;"))


# register port

PORT = ["reg_wdata7", "reg_wdata6", "reg_wdata5", "reg_wdata4", "reg_wdata3", "reg_wdata2", "reg_wdata1",
        "reg_wdata0", "reg_addr3", "reg_addr2", "reg_addr1", "reg_addr0", "reg_we", "rst_n", "zero"]


def test_port_table_presents_each_write_around_its_edge():
    rows = settle.port_table(PORT, [(4, 1, 7), (5, 2, 37)], 1e-6).splitlines()
    times = [float(row.split()[0]) for row in rows]
    assert times == sorted(set(times))
    values = {round(float(row.split()[0]) * 1e9, 3): row.split()[1:] for row in rows}
    nint = values[round((2 + 40 - 5), 3)]
    assert "".join(value[0] for value in nint[:8]) == "00000111"
    assert "".join(value[0] for value in nint[8:14]) == "000111"
    frac = values[round(2 + 50 - 5, 3)]
    assert "".join(value[0] for value in frac[:8]) == "00100101"
    assert values[round(2 + 50 + 5, 3)][12] == "0s"


def test_port_table_refuses_an_unknown_pin():
    with pytest.raises(settle.BenchError):
        settle.port_table(PORT[:-3], [(4, 1, 7)], 1e-6)


def test_preset_start_writes_start_last():
    writes = settle.register_writes(11, 4)
    assert writes[-1] == (7, 0, 15)
    assert (3, 4, 4) in writes and (6, 3, 11) in writes


# reference

def test_phase_step_moves_the_release_edge_by_the_shift():
    for shift, steps in ((-3.1e-9, 2), (1.7e-9, 1), (-4.2e-9, 2)):
        offsets = settle.phase_step_offsets(shift, 40, steps)
        plain = settle.reference_edges({}, 1e-6)
        moved = settle.reference_edges(offsets, 1e-6)
        assert moved[40] - plain[40] == pytest.approx(shift, abs=1e-15)
        assert np.all(moved[:41 - steps] == plain[:41 - steps])
        assert moved[60] - plain[60] == pytest.approx(shift, abs=1e-15)


def test_reference_refuses_a_short_low_time():
    with pytest.raises(settle.BenchError):
        settle.reference_edges(settle.phase_step_offsets(-4.9e-9, 40, 1), 1e-6)


# divider fit

def divider_waves(delay, periods=(7, 4, 11, 5, 10, 6, 9, 7, 8, 4, 8, 11, 4, 7, 7, 7), extra=None):
    period = 1 / 729e6
    words = [7, 7, 7, 7] + list(periods)
    # the word presented after rise k sets the cycle that starts at rise k + 1
    counts = [words[0]] + words[:-1]
    if extra:
        counts[extra] += 1
    time = np.arange(0, (sum(counts) + 12) * period, 5e-12)
    fin_rises = np.arange(sum(counts) + 10) * period + 50e-12
    fin = square(time, fin_rises, period / 2)
    starts = np.concatenate(([0], np.cumsum(counts)))
    # fin crosses vdd/2 10 ps into its edge, fout 20 ps into its own
    fout_rises = fin_rises[starts[:-1]] + 10e-12 + delay - 20e-12
    fout = square(time, fout_rises, period, edge=40e-12)
    shown = np.searchsorted(fout_rises + 200e-12, time) - 1
    word = np.array(words)[np.clip(shown, 0, None)]
    bits = [VDD * ((word >> bit) & 1) for bit in range(4)]
    return time, fin, fout, bits, period


def test_divider_timing_of_a_known_divider():
    time, fin, fout, bits, period = divider_waves(270e-12)
    timing = settle.divider_timing(time, fin, fout, bits, VDD)
    assert timing["delay"] == pytest.approx(270e-12, abs=2e-12)
    assert timing["rise"] == pytest.approx(0.6 * 40e-12, abs=2e-12)
    assert timing["fall"] == pytest.approx(0.6 * 40e-12, abs=2e-12)
    assert timing["width"] == pytest.approx(1.0, abs=0.02)
    assert timing["wrong"] == 0


def test_divider_timing_counts_a_wrong_cycle():
    time, fin, fout, bits, _ = divider_waves(270e-12, extra=9)
    assert settle.divider_timing(time, fin, fout, bits, VDD)["wrong"] >= 1


def test_divider_timing_needs_edges():
    time = np.linspace(0, 50e-9, 1000)
    flat = np.zeros_like(time)
    with pytest.raises(Exception):
        settle.divider_timing(time, flat, flat, [flat] * 4, VDD)


# ring tables and checks

FREQ = [(0.8, 0.70), (0.9, 0.72), (1.0, 0.73)]
KP = [(0.8, 0.15), (1.0, 0.10)]


def test_table_frequency_interpolates_both_controls():
    assert settle.table_frequency(FREQ, KP, 0.9, 0.85, 0.9) == pytest.approx(710e6)
    assert settle.table_frequency(FREQ, KP, 0.9, 0.9, 1.0) == pytest.approx(720e6 + 0.125e9 * 0.1)
    assert settle.table_frequency(FREQ, KP, 0.9, 0.9, 0.8) == pytest.approx(720e6 - 0.125e9 * 0.1)


def test_fit_error_is_the_worst_point_in_either_order():
    good = (0.9, 0.9, 720e6)
    bad = (0.85, 0.9, 710e6 * (1 + 1e-3))
    small = (1.0, 0.9, 730e6 * (1 - 2e-4))
    for points in ((good, bad, small), (small, bad, good)):
        assert settle.fit_error(FREQ, KP, 0.9, points) == pytest.approx(1e3, rel=1e-3)


def test_ring_table_samples_the_curve():
    class Curve:
        vint = (0.8, 1.0)
        kp_vint = (0.8, 1.0)
        kp = (150e6, 100e6)

        def frequency(self, v):
            return 700e6 + 150e6 * (v - 0.8)

    freq, kp = settle.ring_table(Curve(), step=0.05)
    assert [v for v, _ in freq] == pytest.approx([0.8, 0.85, 0.9, 0.95, 1.0])
    assert freq[2][1] == pytest.approx(0.715)
    assert kp == [(0.8, 0.15), (1.0, 0.1)]


def ring_waves(scale, vint=0.9, vprop=0.9, t_end=2e-6):
    frequency = 720e6 * scale
    time = np.arange(0, t_end, 20e-12)
    rises = np.arange(1e-9, t_end - 2e-9, 1 / frequency)
    return {"time": time, "fvco": square(time, rises, 0.5 / frequency),
            "vint": np.full_like(time, vint), "vprop": np.full_like(time, vprop)}


def test_ring_model_error_of_a_known_offset():
    assert settle.ring_model_error(ring_waves(1.0), FREQ, KP, 0.9, 0.5e-6, 1.5e-6, VDD) < 5
    assert settle.ring_model_error(ring_waves(1.002), FREQ, KP, 0.9, 0.5e-6, 1.5e-6, VDD) \
        == pytest.approx(2000, rel=0.01)
    assert settle.ring_model_error(ring_waves(1.0, vint=0.95), FREQ, KP, 0.9, 0.5e-6, 1.5e-6, VDD) \
        == pytest.approx(1e6 * (720 / 725 - 1) * -1, rel=0.01)


def test_divider_model_error_of_a_known_delay():
    time = np.arange(0, 1e-6, 5e-12)
    period = 1 / 729e6
    vco = np.arange(1e-9, 0.99e-6, period)
    div = vco[::7] + 260e-12
    waves = {"time": time, "fvco": square(time, vco, period / 2), "div": square(time, div, period)}
    assert settle.divider_model_error(waves, 260e-12, VDD) < 1e-12
    assert settle.divider_model_error(waves, 250e-12, VDD) == pytest.approx(10e-12, abs=1e-12)


def test_divider_model_error_is_the_worst_edge_in_either_order():
    time = np.arange(0, 1e-6, 5e-12)
    period = 1 / 729e6
    vco = np.arange(1e-9, 0.99e-6, period)
    for late in (3, 60):
        div = vco[::7] + 260e-12
        div[late] += 30e-12
        div[90 - late] -= 12e-12
        waves = {"time": time, "fvco": square(time, vco, period / 2), "div": square(time, div, period)}
        assert settle.divider_model_error(waves, 260e-12, VDD) == pytest.approx(30e-12, abs=1e-12)


def test_stand_in_checks_need_edges():
    time = np.arange(0, 1e-6, 5e-12)
    flat = {"time": time, "fvco": np.zeros_like(time), "div": np.zeros_like(time),
            "vint": np.full_like(time, 0.9), "vprop": np.full_like(time, 0.9)}
    with pytest.raises(settle.BenchError):
        settle.ring_model_error(flat, FREQ, KP, 0.9, 0.2e-6, 0.8e-6, VDD)
    with pytest.raises(settle.BenchError):
        settle.divider_model_error(flat, 260e-12, VDD)


# run checks

def flag(time, changes):
    level = np.zeros_like(time)
    for when, value in changes:
        level = np.where(time >= when, VDD * value, level)
    return level


def test_release_time_needs_one_rise():
    time = np.linspace(0, 1e-6, 10001)
    assert settle.release_time({"time": time, "loop_en": flag(time, [(402e-9, 1)])}, VDD) \
        == pytest.approx(402e-9, abs=1e-10)
    for changes in ([], [(100e-9, 1), (200e-9, 0), (300e-9, 1)]):
        with pytest.raises(settle.BenchError):
            settle.release_time({"time": time, "loop_en": flag(time, changes)}, VDD)


def test_held_band_after_the_release_only():
    time = np.linspace(0, 1e-6, 1001)
    waves = {"time": time}
    for bit in range(4):
        waves[f"band{bit}"] = flag(time, [(0, (8 >> bit) & 1), (60e-9, (11 >> bit) & 1)])
    assert settle.held_band(waves, VDD, 0.4e-6) == 11
    with pytest.raises(settle.BenchError):
        settle.held_band(waves, VDD, 0.0)


def test_lock_rise_is_the_last_rise_with_the_flag_high_at_the_end():
    time = np.linspace(0, 5e-6, 50001)
    assert loopmeas.lock_rise(time, flag(time, [(3.2e-6, 1)]), VDD) == pytest.approx(3.2e-6, abs=2e-10)
    assert loopmeas.lock_rise(time, flag(time, [(2e-6, 1), (2.5e-6, 0), (3.8e-6, 1)]), VDD) \
        == pytest.approx(3.8e-6, abs=2e-10)
    assert loopmeas.lock_rise(time, flag(time, [(2e-6, 1), (4e-6, 0)]), VDD) is None


def test_run_shows_the_loop_settled():
    parameters = {"t_step": 0.4e-6, "t_end": 5.4e-6}
    held = 1.28e-6
    assert settle.shown_settled({"settle_us": 0.4}, 3.6e-6, parameters, held)
    assert settle.shown_settled({"settle_us": 4.0}, 4.1e-6, parameters, held)
    assert not settle.shown_settled({"settle_us": 0.4}, None, parameters, held)
    assert not settle.shown_settled({"settle_us": 0.4}, 4.2e-6, parameters, held)
    assert not settle.shown_settled({"settle_us": 4.1}, 3.6e-6, parameters, held)


def test_release_alignment_of_a_known_error(tmp_path):
    for error in (0.0, 1.2e-9, -0.8e-9):
        test_loopmeas.build_loop(tmp_path, offset=lambda time, error=error: error, t_end=1.5e-6)
        parameters = loopmeas.read_parameters(tmp_path / "loop.par")
        waves = loopmeas.read_waveforms(tmp_path / "loop.dat")
        ref = loopmeas.rising_edges(waves["time"], waves["ref"], VDD)
        release = ref[60]
        shift, meet = loopmeas.release_alignment(parameters, waves, release, 300e-12, 60e-9)
        assert meet - release == pytest.approx(error, abs=3e-12)
        assert shift == pytest.approx(error - 300e-12, abs=3e-12)


def test_release_alignment_needs_edges(tmp_path):
    test_loopmeas.build_loop(tmp_path, t_end=1.5e-6)
    parameters = loopmeas.read_parameters(tmp_path / "loop.par")
    waves = loopmeas.read_waveforms(tmp_path / "loop.dat")
    waves["fvco"] = np.zeros_like(waves["fvco"])
    with pytest.raises(loopmeas.InputError):
        loopmeas.release_alignment(parameters, waves, 1e-6, 300e-12, 60e-9)


# transistor blocks

NETLIST = """
.subckt bias vdda vss ib_cpi ib_cpp ib_lpf
.ends
.subckt pfd vdd vss ref div loop_en cal_up cal_dn up upb dn dnb upi upib dni dnib
.ends
.subckt cp_i vdda vss up upb dn dnb ibias out
.ends
.subckt cp_p vdda vss up upb dn dnb ibias ip0 ip1 ip2 ip3
+ out
.ends
.subckt lpf vdda vss ibias vint vpf vprop pre_lo pre_mid pre_hi
.ends
"""
DRIVEN = {"vdda", "vddd", "ref_clk", "div", "ip0", "ip1", "ip2", "ip3", "pre_lo", "pre_mid", "pre_hi",
          "loop_en", "cal_up", "cal_dn"}


def test_blocks_connect_by_port_name():
    lines = settle.block_lines(NETLIST, DRIVEN)
    assert "xpfd vddd 0 ref_clk div loop_en cal_up cal_dn up upb dn dnb upi upib dni dnib pfd" in lines
    assert "xcp_i vdda 0 upi upib dni dnib ib_cpi vint cp_i" in lines
    assert "xcp_p vdda 0 up upb dn dnb ib_cpp ip0 ip1 ip2 ip3 vpf cp_p" in lines


def test_blocks_without_integral_outputs_share_the_detector_lines():
    netlist = NETLIST.replace(" loop_en cal_up cal_dn up upb dn dnb upi upib dni dnib", " up upb dn dnb")
    lines = settle.block_lines(netlist, DRIVEN)
    assert "xcp_i vdda 0 up upb dn dnb ib_cpi vint cp_i" in lines


def test_a_port_that_nothing_drives_fails():
    with pytest.raises(settle.BenchError):
        settle.block_lines(NETLIST, DRIVEN - {"loop_en"})
    with pytest.raises(settle.BenchError):
        settle.block_lines(NETLIST.replace(".subckt lpf", ".subckt filter"), DRIVEN)


# band choice

def test_band_nearest_the_target_is_chosen(monkeypatch):
    corner = type("Corner", (), {"vdd": 1.8})()
    for held_8, expected in ((540e6, 11), (560e6, 11), (500e6, 12), (1100e6, 4)):
        runs = []

        def frequencies(corner, band, points, name, held_8=held_8, **bounds):
            assert points == [(0.9, 0.9)]
            runs.append(band)
            return [held_8 * 1.1 ** (band - 8)]
        monkeypatch.setattr(ring_model, "band_frequencies", frequencies)
        band, held = settle.choose_band(corner, 729e6)
        assert band == min(held, key=lambda code: abs(held[code] - 729e6))
        assert band == expected
        assert runs[0] == 8 and len(runs) == len(set(runs))


def test_band_walk_retries_without_bounds(monkeypatch):
    corner = type("Corner", (), {"vdd": 1.8})()
    calls = []

    def frequencies(corner, band, points, name, **bounds):
        calls.append((band, bool(bounds)))
        if bounds and band == 11:
            raise settle.ringmeas.TooFewCycles("window too short")
        return [540e6 * 1.1 ** (band - 8)]
    monkeypatch.setattr(ring_model, "band_frequencies", frequencies)
    band, _ = settle.choose_band(corner, 729e6)
    assert band == 11
    assert (11, True) in calls and (11, False) in calls


def test_band_walk_stops_on_a_failed_run(monkeypatch):
    corner = type("Corner", (), {"vdd": 1.8})()

    def frequencies(*args, **bounds):
        raise settle.ringmeas.TooFewCycles("no edges")
    monkeypatch.setattr(ring_model, "band_frequencies", frequencies)
    with pytest.raises(settle.ringmeas.MeasureError):
        settle.choose_band(corner, 729e6)
