import importlib.util
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

from tools import loopmeas

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
spec = importlib.util.spec_from_file_location("loop_bench", os.path.join(ROOT, "benches", "loop.py"))
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import test_loopmeas  # noqa: E402


def test_stop_time_keeps_the_parameters_precision(tmp_path):
    t_end = 6.05898422e-06
    path = tmp_path / "loop.par"
    bench.write_parameters(path, 1.89, 5.79842196e-08, t_end)
    written = dict(line.split(" = ") for line in path.read_text().splitlines())
    assert float(written["t_end"]) == float(bench.seconds(t_end))
    # six digits would stop the run 4 ps early, past the measurement's 1 ps tolerance
    assert float(bench.seconds(t_end)) == pytest.approx(t_end, abs=1e-15)
    assert abs(float(f"{t_end:.6g}") - t_end) > 1e-12


# signs over the first ten cycles

RELEASE = 50e-9
STEP = 2e-12


def ten_cycle_waves(frequency_change=500e-6, current_i=1e-6, current_p=20e-6):
    """A run released at RELEASE with the oscillator at the target, which moves by frequency_change after
    the first reference edge, and each pump giving a steady current from the release on."""
    time = np.arange(0.0, 200e-9, STEP)
    first = RELEASE + 5e-9
    frequency = np.where(time < first, bench.TARGET, bench.TARGET * (1 + frequency_change))
    phase = np.concatenate(([0.0], np.cumsum(frequency[:-1]) * STEP))
    pumping = time >= RELEASE
    return {
        "time": time,
        "fvco": np.where(phase % 1 < 0.5, 1.8, 0.0),
        "i_cp_i": np.where(pumping, current_i, 0.0),
        "i_cp_p": np.where(pumping, current_p, 0.0),
        "power": np.full(time.size, 4e-3),
    }


def ten_cycle(**options):
    waves = ten_cycle_waves(**options)
    after = RELEASE + 5e-9 + np.arange(bench.SHORT_CYCLES + 1) / bench.F_REF
    response = np.full(after.size, bench.PHASE_STEP)
    return bench.ten_cycle_figures({"vdd": 1.8}, waves, RELEASE, after, response)


def test_a_loop_that_corrects_a_late_divider_has_no_wrong_sign():
    figures = ten_cycle()
    assert figures["wrong_signs"] == 0
    assert figures["charge_i_fc"] == pytest.approx(105, rel=0.01)
    assert figures["frequency_change_ppm"] == pytest.approx(500, abs=15)
    assert abs(figures["held_frequency_error_ppm"]) < 15
    assert figures["power_mw"] == pytest.approx(4.0)


@pytest.mark.parametrize("swapped", [{"current_i": -1e-6}, {"current_p": -20e-6}, {"frequency_change": -500e-6}])
def test_each_check_swapped_alone_is_a_wrong_sign(swapped):
    assert ten_cycle(**swapped)["wrong_signs"] == 1


def test_the_integral_pump_swapped_is_seen_beside_a_larger_proportional_charge():
    assert ten_cycle(current_i=-5e-6, current_p=50e-6)["wrong_signs"] == 1


# held frequency

def held_waves(frequency, release):
    time = np.arange(0.0, release + 2e-9, STEP)
    return {"time": time, "fvco": np.where((time * frequency) % 1 < 0.5, 1.8, 0.0),
            "loop_en": np.where(time >= release, 1.8, 0.0)}


def test_held_frequency_is_read_over_the_hold_before_the_release():
    waves = held_waves(bench.TARGET * (1 + 300e-6), 56e-9)
    release, frequency = bench.held_frequency(waves, 1.8)
    assert release == pytest.approx(56e-9, abs=STEP)
    assert (frequency / bench.TARGET - 1) * 1e6 == pytest.approx(300, abs=20)


def test_held_run_that_stops_before_the_release_fails():
    waves = held_waves(bench.TARGET, 80e-9)
    waves = {name: values[waves["time"] < 60e-9] for name, values in waves.items()}
    with pytest.raises(bench.BenchError):
        bench.held_frequency(waves, 1.8)


# whole run

def whole(tmp_path, rise, offset=lambda time: 0.0):
    test_loopmeas.build_loop(tmp_path, t_end=4e-6, t_step=0.2e-6, locked=[(rise, 1)], offset=offset)
    parameters = loopmeas.read_parameters(tmp_path / "loop.par")
    waves = loopmeas.read_waveforms(tmp_path / "loop.dat")
    return bench.whole_figures(parameters, waves)


def test_whole_run_settled_with_the_flag_before_the_last_half_microsecond(tmp_path):
    figures = whole(tmp_path, 3.2e-6)
    assert figures["settled"] == 1 and figures["lock_detect"] == 1
    assert figures["lock_rise_us"] == pytest.approx(3.0, abs=0.01)
    assert figures["phase_error_ps"] < 1


def test_whole_run_with_a_late_flag_is_not_settled(tmp_path):
    assert whole(tmp_path, 3.7e-6)["settled"] == 0


def test_whole_run_still_moving_in_the_last_half_microsecond_is_not_settled(tmp_path):
    figures = whole(tmp_path, 3.2e-6, offset=lambda time: 250e-12 if time > 3.6e-6 else 0.0)
    assert figures["settled"] == 0
    assert figures["phase_error_ps"] == pytest.approx(250, abs=5)


# pump swaps, run outside CI (the Closed-loop bench document, section Pump swaps)

@pytest.mark.parametrize("pump, inputs", [("cp_i", "dni dnib upi upib"), ("cp_p", "dn dnb up upb")])
def test_swap_patch_exchanges_one_pumps_inputs_in_a_copy_of_the_top(tmp_path, pump, inputs):
    patch = os.path.join(ROOT, "tests", "faults", f"loop_{pump}_swapped.patch")
    with open(patch) as handle:
        assert handle.readline().startswith("Deliberate test bug")
    (tmp_path / "spice").mkdir()
    shutil.copy(os.path.join(ROOT, "spice", "gonlane.spice"), tmp_path / "spice")
    applied = subprocess.run(["patch", "-p1", "-i", patch], cwd=tmp_path, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    lines = {line.split()[0]: line.split() for line in (tmp_path / "spice" / "gonlane.spice").read_text().splitlines()
             if line.startswith("xcp_")}
    assert " ".join(lines[f"x{pump}"][3:7]) == inputs
    other = "cp_p" if pump == "cp_i" else "cp_i"
    with open(os.path.join(ROOT, "spice", "gonlane.spice")) as handle:
        assert f"x{other} " + " ".join(lines[f"x{other}"][1:]) in handle.read()
