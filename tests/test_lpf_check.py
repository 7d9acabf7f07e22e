import math
import pathlib

import pytest

from decks import BIAS, on_stand_ins
from tools import spice

ROOT = pathlib.Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "lpf_check.sp"
FIGURES = ["ref_offset_mv", "ref_sink40_mv", "ref_source40_mv", "ref_sink120_mv", "ref_source120_mv",
           "lpf_supply_ua", "preset_lo_mv", "preset_mid_mv", "preset_hi_mv", "hold_hi_mv",
           "preset_settle_us", "ref_step_peak_mv", "ref_step_settle_ns"]

# stand-ins with closed-form answers: vdda/2 + 1 mV behind 50 ohm, ideal
# switches to taps behind their own resistors, 10 pF on vint, 20 uA of load
STAND_INS = BIAS + """
.subckt sky130_fd_pr__pfet_01v8 d g s b w=1 l=1 nf=1
r1 d s 1meg
.ends
.subckt lpf vdda vss ibias vint vpf vprop pre_lo pre_mid pre_hi
ehalf half vss vdda vss 0.5
voffset shifted half 1m
rout shifted {OUT} 50
rp vpf {OUT} 6.6k
r3 vpf vprop 10k
rload vdda vss 90k
elo tlo vss vdda vss 0.3
emid tmid vss vdda vss 0.5
ehi thi vss vdda vss 0.7
rlo tlo nlo {RLO}
rmid tmid nmid 20k
rhi thi nhi {RHI}
slo vint nlo pre_lo vss switch
smid vint nmid pre_mid vss switch
shi vint nhi pre_hi vss switch
ci vint vss 10p
.model switch sw vt=0.9 vh=0 ron=1 roff=1e13
.ends
"""


def figures(tmp_path, out="vref", rlo=20e3, rhi=20e3):
    stand_ins = STAND_INS.replace("{OUT}", out).replace("{RLO}", str(rlo)).replace("{RHI}", str(rhi))
    return on_stand_ins(tmp_path, DECK, stand_ins, FIGURES)


def settle_us(resistance, start, end):
    return resistance * 10e-12 * math.log(abs(end - start) / 3e-3) * 1e6


def test_reference_regulation_signs_and_size(tmp_path):
    result = figures(tmp_path)
    assert result["ref_offset_mv"] == pytest.approx(1.0, abs=0.01)
    assert result["ref_sink40_mv"] == pytest.approx(2.0, abs=0.01)
    assert result["ref_source40_mv"] == pytest.approx(-2.0, abs=0.01)
    assert result["ref_sink120_mv"] == pytest.approx(6.0, abs=0.01)
    assert result["ref_source120_mv"] == pytest.approx(-6.0, abs=0.01)
    assert result["lpf_supply_ua"] == pytest.approx(20.0, rel=1e-3)
    assert result["ref_step_peak_mv"] == pytest.approx(2.0, abs=0.05)
    assert result["ref_step_settle_ns"] < 5


def test_presets_reach_taps_and_worst_is_first(tmp_path):
    result = figures(tmp_path)
    for name in ("preset_lo_mv", "preset_mid_mv", "preset_hi_mv", "hold_hi_mv"):
        assert abs(result[name]) < 0.05
    # from 0 V to 0.54 V through 20 kohm is the slowest of the three
    assert result["preset_settle_us"] == pytest.approx(settle_us(20e3, 0, 0.54), abs=0.01)


def test_worst_preset_in_the_other_order(tmp_path):
    result = figures(tmp_path, rlo=10e3, rhi=40e3)
    assert result["preset_settle_us"] == pytest.approx(settle_us(40e3, 0.9, 1.26), abs=0.01)


def test_missing_reference_node_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        figures(tmp_path, out="vout")
