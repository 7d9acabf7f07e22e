import pathlib

import numpy as np
import pytest

from decks import BIAS, edited, on_stand_ins, planted
from tools import spice

ROOT = pathlib.Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "pump_match.sp"
FIGURES = ["cp_i_mismatch_pct", "cp_p_mismatch_pct", "cp_i_up_ua", "cp_i_dn_ua"]
VINT = np.linspace(0.4, 1.4, 41)

# stand-ins: each pump sources UP and sinks DN as ideal currents while that input is high;
# DN moves by SLOPE of itself per volt of the output away from 0.9 V, and outside the
# deck's vint range it falls to OUTSIDE
STAND_INS = BIAS + """
.subckt cp_i vdda vss up upb dn dnb ibias out
bup vdda out i={I_UP} * v(up, vss) / v(vdda, vss)
bdn out vss i=v(dn, vss) / v(vdda, vss) * (v(out, vss) < 0.39 || v(out, vss) > 1.41 ? {OUTSIDE}
+ : {I_DN} * (1 + {SLOPE} * (v(out, vss) - 0.9)))
.ends
.subckt cp_p vdda vss up upb dn dnb ibias ip0 ip1 ip2 ip3 out
bup vdda out i={P_UP} * v(up, vss) / v(vdda, vss)
bdn out vss i={P_DN} * v(dn, vss) / v(vdda, vss)
.ends
"""


def figures(folder, cp_i=(10e-6, 9e-6), cp_p=(40e-6, 30e-6), slope=0.0, outside=None, deck=DECK):
    values = {"{I_UP}": cp_i[0], "{I_DN}": cp_i[1], "{P_UP}": cp_p[0], "{P_DN}": cp_p[1],
              "{SLOPE}": slope, "{OUTSIDE}": cp_i[1] if outside is None else outside}
    stand_ins = STAND_INS
    for key, value in values.items():
        stand_ins = stand_ins.replace(key, f"{value:g}")
    return on_stand_ins(folder, deck, stand_ins, FIGURES)


def expected_pct(up, dn, slope=0.0):
    down = dn * (1 + slope * (VINT - 0.9))
    return 100 * np.max(np.abs(up - down) / ((up + down) / 2))


def test_known_currents(tmp_path):
    result = figures(tmp_path)
    assert result["cp_i_mismatch_pct"] == pytest.approx(100 / 9.5, rel=1e-4)
    assert result["cp_p_mismatch_pct"] == pytest.approx(100 * 10 / 35, rel=1e-4)
    assert result["cp_i_up_ua"] == pytest.approx(10, rel=1e-4)
    assert result["cp_i_dn_ua"] == pytest.approx(9, rel=1e-4)


@pytest.mark.parametrize("cp_i, pct", [((20e-6, 10e-6), 200 / 3), ((10e-6, 20e-6), 200 / 3),
                                       ((10e-6, 0.0), 200), ((10e-6, 10e-6), 0)])
def test_factor_of_two_and_either_order(tmp_path, cp_i, pct):
    result = figures(tmp_path, cp_i=cp_i)
    assert result["cp_i_mismatch_pct"] == pytest.approx(pct, rel=1e-4, abs=1e-6)
    assert result["cp_i_up_ua"] == pytest.approx(1e6 * cp_i[0], rel=1e-4, abs=1e-6)
    assert result["cp_i_dn_ua"] == pytest.approx(1e6 * cp_i[1], rel=1e-4, abs=1e-6)


def test_pumps_are_kept_apart(tmp_path):
    result = figures(tmp_path, cp_i=(40e-6, 30e-6), cp_p=(10e-6, 9e-6))
    assert result["cp_i_mismatch_pct"] == pytest.approx(100 * 10 / 35, rel=1e-4)
    assert result["cp_p_mismatch_pct"] == pytest.approx(100 / 9.5, rel=1e-4)


@pytest.mark.parametrize("slope", [0.2, -0.2])
def test_worst_vint_at_either_end(tmp_path, slope):
    # DN leaning with vint is worst where it is lowest, and its mean is the middle value
    result = figures(tmp_path, cp_i=(10e-6, 10e-6), slope=slope)
    assert result["cp_i_mismatch_pct"] == pytest.approx(expected_pct(10e-6, 10e-6, slope), rel=1e-4)
    assert result["cp_i_mismatch_pct"] == pytest.approx(100 * 0.1 / 0.95, rel=1e-3)
    assert result["cp_i_dn_ua"] == pytest.approx(10, rel=1e-4)


def test_only_the_vint_range_counts(tmp_path):
    result = figures(tmp_path, outside=1e-6)
    assert result["cp_i_mismatch_pct"] == pytest.approx(100 / 9.5, rel=1e-4)


def test_a_pump_that_conducts_nothing_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        figures(tmp_path, cp_i=(0.0, 0.0))


def test_a_missing_pump_output_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        figures(tmp_path, deck=edited(tmp_path, DECK, "ib_cpi outi cp_i", "ib_cpi cp_i"))


def test_halved_mismatch_is_caught(tmp_path):
    deck, = planted("pump_match_half_mismatch", tmp_path / "copy")
    result = figures(tmp_path, deck=deck)
    assert result["cp_i_mismatch_pct"] != pytest.approx(100 / 9.5, rel=0.05)
    assert result["cp_i_mismatch_pct"] == pytest.approx(50 / 9.5, rel=1e-4)
