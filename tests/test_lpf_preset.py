import math
import pathlib

import pytest

from decks import BIAS, edited, on_stand_ins, planted
from tools import spice

ROOT = pathlib.Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "lpf_preset.sp"
SLOTS = ["lo_from_high_pct", "lo_from_low_pct", "hi_from_low_pct", "hi_from_high_pct",
         "mid_from_low_pct", "mid_from_high_pct"]
FIGURES = SLOTS + ["preset_error_pct", "start_error_mv"]
VDD = 1.8

# each slot: the rail that vint is pulled to, the tap, the time the preset switch closes and the read
TIMING = {"lo_from_high_pct": (VDD, "lo", 201.05e-9, 520.5e-9), "lo_from_low_pct": (0, "lo", 901.05e-9, 1220.5e-9),
          "hi_from_low_pct": (0, "hi", 1601.05e-9, 1920.5e-9), "hi_from_high_pct": (VDD, "hi", 2301.05e-9, 2620.5e-9),
          "mid_from_low_pct": (0, "mid", 3001.05e-9, 3320.5e-9),
          "mid_from_high_pct": (VDD, "mid", 3701.05e-9, 4020.5e-9)}
SHARE = {"lo": 0.3, "mid": 0.5, "hi": 0.7}
# the stand-in's 10 pF and the deck's own 20 fF of wire on vint
CI = 10.02e-12

# stand-ins: kit devices as smooth 10 ohm switches, since a hard switch cannot start as a diode,
# and a filter whose presets are ideal switches to taps of vdda behind their own resistors
STAND_INS = BIAS + """
.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=1 nf=1
b1 d s i=v(d, s) * (1e-13 + 0.1 / (1 + exp((0.9 - v(g, s)) / 0.01)))
.ends
.subckt sky130_fd_pr__pfet_01v8 d g s b w=1 l=1 nf=1
b1 d s i=v(d, s) * (1e-13 + 0.1 / (1 + exp((0.9 - v(s, g)) / 0.01)))
.ends
.subckt lpf vdda vss ibias vint vpf vprop pre_lo pre_mid pre_hi
rpf vpf vss 1meg
rprop vprop vss 1meg
elo tlo vss vdda vss {LO}
emid tmid vss vdda vss {MID}
ehi thi vss vdda vss {HI}
rlo tlo nlo {RLO}
rmid tmid nmid {RMID}
rhi thi nhi {RHI}
slo vint nlo pre_lo vss switch
smid vint nmid {MID_GATE} vss switch
shi vint nhi pre_hi vss switch
ci vint vss 10p
.model switch sw vt=0.9 vh=0 ron=1 roff=1e13
.ends
"""


def figures(folder, taps=(0.3, 0.5, 0.7), resistors=(5e3, 5e3, 5e3), mid_gate="pre_mid", deck=DECK):
    values = {"{LO}": taps[0], "{MID}": taps[1], "{HI}": taps[2],
              "{RLO}": resistors[0], "{RMID}": resistors[1], "{RHI}": resistors[2]}
    stand_ins = STAND_INS.replace("{MID_GATE}", mid_gate)
    for key, value in values.items():
        stand_ins = stand_ins.replace(key, f"{value:g}")
    return on_stand_ins(folder, deck, stand_ins, FIGURES)


def expected(taps=(0.3, 0.5, 0.7), resistors=(5e3, 5e3, 5e3)):
    """Each slot's error in percent of its share, from the RC step of the stand-in."""
    tap = dict(zip(("lo", "mid", "hi"), taps))
    resistance = dict(zip(("lo", "mid", "hi"), resistors))
    result = {}
    for slot, (rail, name, closed, read) in TIMING.items():
        final = tap[name] * VDD
        vint = final + (rail - final) * math.exp(-(read - closed) / (resistance[name] * CI))
        result[slot] = 100 * abs(vint / (SHARE[name] * VDD) - 1)
    return result


def check(result, answer):
    for slot in SLOTS:
        assert result[slot] == pytest.approx(answer[slot], rel=2e-3, abs=1e-4), slot
    assert result["preset_error_pct"] == pytest.approx(max(answer.values()), rel=2e-3, abs=1e-4)


def test_known_settling_from_either_rail(tmp_path):
    result = figures(tmp_path)
    answer = expected()
    check(result, answer)
    # lo from the top starts 2.33 shares away, every other slot at most one
    assert max(answer, key=answer.get) == "lo_from_high_pct"
    assert result["preset_error_pct"] == pytest.approx(0.3975, abs=0.001)
    assert result["start_error_mv"] < 0.01


@pytest.mark.parametrize("resistors", [(10e3, 5e3, 5e3), (5e3, 10e3, 5e3), (5e3, 5e3, 10e3)])
def test_a_doubled_resistor_is_the_worst(tmp_path, resistors):
    result = figures(tmp_path, resistors=resistors)
    check(result, expected(resistors=resistors))


@pytest.mark.parametrize("taps", [(0.15, 0.5, 0.7), (0.3, 0.5, 0.35), (0.7, 0.5, 0.3), (0.3, 0.25, 0.7)])
def test_halved_or_swapped_taps_miss_the_limit(tmp_path, taps):
    result = figures(tmp_path, taps=taps)
    check(result, expected(taps=taps))
    assert result["preset_error_pct"] > 40


def test_a_preset_that_never_closes_reads_the_rail(tmp_path):
    result = figures(tmp_path, mid_gate="vss")
    assert result["mid_from_low_pct"] == pytest.approx(100, abs=0.01)
    assert result["mid_from_high_pct"] == pytest.approx(100, abs=0.01)
    assert result["preset_error_pct"] == pytest.approx(100, abs=0.01)


def test_a_read_after_the_run_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        figures(tmp_path, deck=edited(tmp_path, DECK, ".tran 0.2n 5.1u", ".tran 0.2n 3u"))


def test_swapped_shares_are_caught(tmp_path):
    deck, = planted("lpf_preset_swapped_shares", tmp_path / "copy")
    assert figures(tmp_path, deck=deck)["preset_error_pct"] > 40
