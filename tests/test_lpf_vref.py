import cmath
import math
import pathlib

import pytest

from decks import BIAS, on_stand_ins
from tools import spice

ROOT = pathlib.Path(__file__).resolve().parents[1]
LOOP_GAIN = (ROOT / "benches" / "lpf_vref.sp", ["vref_crossover_mhz", "vref_rest_margin_deg", "vref_margin_deg"])
PULSES = (ROOT / "benches" / "lpf_vref_pulses.sp", ["vref_wander_mv", "vref_kick_mv", "vref_settle_ns"])

# stand-ins: a two-pole buffer whose output pole is a diode's resistance against 10 pF, so the
# margin follows the dc load on vpf; the sign of BIAS sets which load is worst
STAND_INS = BIAS + """
.subckt pfd vdd vss ref div loop_en cal_up cal_dn up upb dn dnb upi upib dni dnib
r1 up vss 1meg
r2 upb vss 1meg
r3 dn vss 1meg
r4 dnb vss 1meg
r5 upi vss 1meg
r6 upib vss 1meg
r7 dni vss 1meg
r8 dnib vss 1meg
.ends
.subckt cp_i vdda vss up upb dn dnb ibias out
r1 out vss 1e12
.ends
.subckt cp_p vdda vss up upb dn dnb ibias ip0 ip1 ip2 ip3 out
r1 out vss 1e12
.ends
.subckt lpf vdda vss ibias vint vpf vprop pre_lo pre_mid pre_hi
ehalf half vss vdda vss 0.5
vwobble wobble half sin(0 {WOBBLE} 5meg)
rmid wobble {MID} 25k
g1 vss n1 {MID} vref {GM}
r1 n1 vss 1meg
c1 n1 vss {C1}
e2 n2 vss n1 vss 1
d1 {ANODE} {CATHODE} diode
ibias vref vss {BIAS}
co vref vss 10p
rp vpf vref 6.6k
r3 vpf vprop 10k
ci vint vss 10p
.model diode d is=1e-14 n=1
.ends
"""

THERMAL = 1.380649e-23 * 300.15 / 1.602176634e-19


def figures(tmp_path, bench=LOOP_GAIN, bias=150e-6, wobble=0.0, gm=1e-3, c1=15.9e-12, mid="vmid", out="vref"):
    anode, cathode = ("n2", "vref") if bias > 0 else ("vref", "n2")
    stand_ins = (STAND_INS.replace("{BIAS}", str(bias))
                 .replace("{ANODE}", anode).replace("{CATHODE}", cathode)
                 .replace("{WOBBLE}", str(wobble)).replace("{MID}", mid)
                 .replace("{GM}", str(gm)).replace("{C1}", str(c1)).replace("vref", out))
    deck, names = bench
    return on_stand_ins(tmp_path, deck, stand_ins, names)


def margin(load, bias, gm=1e-3, c1=15.9e-12):
    """Phase margin of gm * 1 Mohm || c1 followed by the diode's resistance against 10 pF."""
    current = abs(abs(bias) + (load if bias > 0 else -load))
    diode = THERMAL / current
    def gain(f):
        s = 2j * math.pi * f
        return gm * 1e6 / (1 + s * 1e6 * c1) / (1 + s * diode * 10e-12)
    low, high = 1e3, 1e10
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(gain(middle)) > 1 else (low, middle)
    return 180 + math.degrees(cmath.phase(gain(low))), low


def test_margin_and_crossover_at_rest(tmp_path):
    result = figures(tmp_path)
    expected, crossover = margin(0, 150e-6)
    assert result["vref_rest_margin_deg"] == pytest.approx(expected, abs=1)
    assert result["vref_crossover_mhz"] == pytest.approx(crossover / 1e6, rel=0.03)


def test_worst_margin_at_the_largest_sink(tmp_path):
    result = figures(tmp_path, bias=150e-6)
    expected, _ = margin(-120e-6, 150e-6)
    assert expected < margin(120e-6, 150e-6)[0] - 10
    assert result["vref_margin_deg"] == pytest.approx(expected, abs=1)


def test_worst_margin_at_the_largest_source(tmp_path):
    result = figures(tmp_path, bias=-150e-6)
    expected, _ = margin(120e-6, -150e-6)
    assert expected < margin(-120e-6, -150e-6)[0] - 10
    assert result["vref_margin_deg"] == pytest.approx(expected, abs=1)


def test_quiet_reference_settles_at_once(tmp_path):
    result = figures(tmp_path, PULSES, bias=1.5e-3, gm=0.1, c1=100e-12)
    assert result["vref_wander_mv"] < 0.01
    assert result["vref_kick_mv"] < 0.01
    assert result["vref_settle_ns"] == 0


def test_wandering_reference(tmp_path):
    # 5 mV at 5 MHz on vmid, which a buffer of 160 MHz copies onto vref
    result = figures(tmp_path, PULSES, bias=1.5e-3, wobble=5e-3, gm=0.1, c1=100e-12)
    assert result["vref_wander_mv"] == pytest.approx(10, rel=0.02)
    assert result["vref_kick_mv"] == pytest.approx(5, abs=0.3)
    assert result["vref_settle_ns"] == pytest.approx(210, abs=1)


def test_missing_reference_input_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        figures(tmp_path, mid="vmiddle")


def test_pulses_without_reference_node_fail(tmp_path):
    with pytest.raises(spice.SimulationError):
        figures(tmp_path, PULSES, out="vout")
