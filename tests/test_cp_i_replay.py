import numpy as np
import pytest

from tools import cp_i_replay, edges, loopmeas


def test_square_wave_keeps_the_crossings():
    time = np.linspace(0, 40e-9, 40001)
    wave = 1.8 * (np.sin(2 * np.pi * 100e6 * (time - 1.3e-9)) > 0)
    text = cp_i_replay.square_wave(time, wave, 1.8, 5e-9)
    points = np.array([float(word) for word in text[4:-1].replace("\n+", " ").split()]).reshape(-1, 2)
    rebuilt = edges.edges(points[:, 0], points[:, 1], 0.9, rising=True)
    original = edges.edges(time, wave, 0.9, rising=True)
    expected = original[original > 5e-9] - 5e-9 + cp_i_replay.LEAD
    assert rebuilt == pytest.approx(expected, abs=2e-12)


def test_square_wave_shifted_by_a_cycle_differs():
    time = np.linspace(0, 40e-9, 40001)
    wave = 1.8 * (np.sin(2 * np.pi * 100e6 * time) > 0)
    assert cp_i_replay.square_wave(time, wave, 1.8, 0.0) != cp_i_replay.square_wave(time, wave, 1.8, 10e-9)


def test_loop_start_takes_pump_and_bias_nodes(tmp_path):
    (tmp_path / "loop_op.dat").write_text(
        " time xip.xcp_i.dum xip.xcp_i.vbn xip.xbias.n1 xip.ib_cpi xip.vint m.xip.xcp_i.xmb1#body\n"
        " 0 0.4055 0.6326 1.1 0.641 0.07 1e-10\n"
        " 1e-12 0.4055 0.6326 1.1 0.641 0.07 1e-10\n")
    line = cp_i_replay.loop_start(tmp_path)
    assert "v(xcpi.dum)=0.4055" in line
    assert "v(xcpi.vbn)=0.6326" in line
    assert "v(xbias.n1)=1.1" in line
    assert "v(ib_cpi)=0.641" in line
    assert "vint" not in line and "body" not in line


def test_loop_start_without_pump_fails(tmp_path):
    (tmp_path / "loop_op.dat").write_text(" time xip.vint\n 0 0.07\n 1e-12 0.07\n")
    with pytest.raises(loopmeas.InputError):
        cp_i_replay.loop_start(tmp_path)
