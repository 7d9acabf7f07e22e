import importlib.util
import math

import numpy as np
import pytest

from decks import planted
from model.loop import Loop, design_point
from model.noise import integrate, jitter_seconds, loop_phase_noise, pump_to_phase, vco_to_phase, welch
from model.ring_noise import fit_kicks, free_running_psd, probe_subckt
from tools.spice import SimulationError


RING = """* ring
.subckt ring8 vdda vss vint vprop b0 b1 b2 b3 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 fvco
x1 vdda vss n4n n4p n1p n1n vint vprop b0 b1 b2 b3 ring_stage
x2 vdda vss n1p n1n n2p n2n vint vprop
+ b0 b1 b2 b3 ring_stage
x3 vdda vss n2p n2n n3p n3n vint vprop b0 b1 b2 b3 ring_stage
x4 vdda vss n3p n3n n4p n4n vint vprop b0 b1 b2 b3 ring_stage
xb0 vdda vss n1p fvco phase_buf
.ends ring8
"""


def test_welch_reads_white_noise_level():
    rng = np.random.default_rng(7)
    f_sample, sigma = 100e6, 2.0
    freq, psd = welch(rng.normal(0, sigma, 2 ** 16), f_sample)
    assert np.mean(psd[5:-5]) == pytest.approx(2 * sigma ** 2 / f_sample, rel=0.05)


def test_integrate_flat_spectrum():
    freq = np.logspace(3, 8, 200)
    assert integrate(freq, np.full(200, 1e-12)) == pytest.approx(1e-12 * (50e6 - 10e3), rel=1e-3)
    with pytest.raises(ValueError):
        integrate(np.logspace(5, 8, 50), np.ones(50))


def test_jitter_seconds():
    assert jitter_seconds((2 * math.pi * 700e6 * 3e-12) ** 2, 700e6) == pytest.approx(3e-12)


def test_noise_transfers_at_the_ends():
    loop = design_point()
    freq = np.array([1e3, 1e8])
    vco = vco_to_phase(loop, freq)
    assert vco[0] < 1e-4 and vco[1] == pytest.approx(1, rel=0.05)
    # in band the integral pump's noise reads as 2 pi N / I_I at the output
    integral = pump_to_phase(loop, np.array([2e3]), "i")[0]
    assert integral == pytest.approx((2 * math.pi * loop.n / loop.ii) ** 2, rel=0.01)
    assert pump_to_phase(loop, np.array([2e3]), "p")[0] < 0.01 * integral
    with pytest.raises(ValueError):
        pump_to_phase(loop, freq, "x")


def synthetic_edges(period, kicks, delays, stretch=0.0):
    # each kick delays later edges and, with stretch, also lengthens the period
    edges, t, k = [], 0.2e-9, 0
    step = period
    while t < kicks[-1] + 10 * period:
        edges.append(t)
        t += step
        while k < len(kicks) and t > kicks[k]:
            t += delays[k]
            step += stretch
            k += 1
    return np.array(edges)


@pytest.mark.parametrize("stretch", [0.0, 0.3e-12])
def test_kick_fit_recovers_delays(stretch):
    period = 1.4e-9
    kicks = [15e-9 + j * 8.04 * period for j in range(6)]
    delays = [0.5e-12, -1.0e-12, 2.0e-12, 0.0, 1.5e-12, -0.3e-12]
    edges = synthetic_edges(period, kicks, delays, stretch)
    found, found_period, phases = fit_kicks(edges, kicks, period * 1.01)
    assert found == pytest.approx(delays, abs=0.02e-12 + stretch)
    assert found_period == pytest.approx(period, rel=0.01)
    assert phases[0] == pytest.approx(((15e-9 - 0.2e-9) / period) % 1, abs=1e-3)


def test_kick_fit_refuses_a_stopped_ring():
    with pytest.raises(SimulationError):
        fit_kicks(np.array([1e-9, 2e-9]), [1.5e-9], 1e-9)


def test_flat_sensitivity_gives_white_phase_noise():
    freq = np.logspace(4, 8, 20)
    spectra = np.full((16, 20), 1e-24)
    phases = np.arange(24) / 24
    psd = free_running_psd(freq, spectra, phases, np.full(24, 1e13))
    assert psd == pytest.approx(8 * 1e26 * 1e-24 / (2 * np.pi * freq) ** 2)
    doubled = free_running_psd(freq, spectra, phases, np.full(24, 2e13))
    assert doubled == pytest.approx(4 * psd)


def test_flicker_counts_the_dc_sensitivity():
    freq = np.array([1e4, 1e8])
    spectra = np.tile([1e-22, 1e-24], (16, 1))
    phases = np.arange(24) / 24
    odd = free_running_psd(freq, spectra, phases, 1e13 * np.sin(2 * np.pi * phases))
    even = free_running_psd(freq, spectra, phases, np.full(24, 1e13))
    assert even[0] > 50 * odd[0]


def test_probe_brings_out_ring_nodes():
    text, pairs = probe_subckt(RING, RING)
    assert pairs == [("n1p", "n1n"), ("n2p", "n2n"), ("n3p", "n3n"), ("n4p", "n4n")]
    assert text.splitlines()[0].endswith("fvco n1p n1n n2p n2n n3p n3n n4p n4n")
    assert text.strip().endswith(".ends ring8_probe")


def test_probe_takes_a_flat_ring_from_the_netlist():
    flat = (".subckt ring8 vdda vss vint vprop b0 b1 b2 b3 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 fvco\n"
            "xm1 n1n n4p xstage1_tail vss sky130_fd_pr__nfet_01v8 w=5 l=0.15\n"
            "c1 n1p n2n 0.4f\nc2 n2p n3n 0.4f\nc3 n3p n4n 0.4f\nc4 n4p n1n 0.4f\n.ends\n")
    text, pairs = probe_subckt(flat, RING)
    assert len(pairs) == 4
    assert "xstage1_tail" in text and "ring_stage" not in text


def test_probe_refuses_other_netlists():
    with pytest.raises(SimulationError):
        probe_subckt(RING, RING.replace("x4 ", "* x4 "))
    with pytest.raises(SimulationError):
        probe_subckt("* nothing\n", RING)
    with pytest.raises(SimulationError):
        probe_subckt(RING.replace("n3p", "n3x"), RING)


# a loop with almost no gain, so that every share is its forward path in closed form; the
# levels give each source about 1 ps
OPEN = Loop(kp=1.0, ki=1.0, ip=40e-6, ii=2e-6, rp=6.6e3, cp=0, r3=10e3, c3=0, ci=10e-12, n=7)
FLAT = np.logspace(3, 9, 61)
LEVELS = {"i_up": 5e-13, "i_dn": 4e-13, "p_up": 1e-8, "p_dn": 8e-9}
FILTER_LEVEL = 0.2
RING_LEVEL = 0.2


def flat(level):
    return FLAT, np.full(len(FLAT), level)


def sources(levels=LEVELS, ring=RING_LEVEL):
    pumps = {name: flat(level) for name, level in levels.items()}
    return pumps, flat(FILTER_LEVEL), (FLAT, ring / FLAT ** 2)


def powers(loop, on_up, on_dn, levels=LEVELS):
    pumps, filter_psd, ring_psd = sources(levels)
    shares = loop_phase_noise(loop, pumps, filter_psd, on_up, on_dn, ring_psd)
    return {name: integrate(shares["freq"], shares[name]) for name in ("pumps", "filter", "ring")}


def closed_form(on_up, on_dn, levels=LEVELS):
    up, dn = on_up * OPEN.f_ref, on_dn * OPEN.f_ref
    low, high = 10e3, 50e6
    # forward paths: 2 pi K_I / (C_I s^2), 2 pi K_P R_P / s, 2 pi K_P / s and 1
    integral = (OPEN.ki / (2 * math.pi * OPEN.ci)) ** 2 * (low ** -3 - high ** -3) / 3
    inverse = 1 / low - 1 / high
    return {"pumps": integral * (up * levels["i_up"] + dn * levels["i_dn"])
            + (OPEN.kp * OPEN.rp) ** 2 * inverse * (up * levels["p_up"] + dn * levels["p_dn"]),
            "filter": OPEN.kp ** 2 * FILTER_LEVEL * inverse,
            "ring": RING_LEVEL * inverse}


def test_shares_add_to_a_known_jitter():
    result = powers(OPEN, 2e-9, 3e-9)
    answer = closed_form(2e-9, 3e-9)
    for name in answer:
        assert result[name] == pytest.approx(answer[name], rel=1e-3), name
        assert answer[name] > 0.2 * sum(answer.values())
    total = jitter_seconds(sum(result.values()), OPEN.f_out)
    assert total == pytest.approx(jitter_seconds(sum(answer.values()), OPEN.f_out), rel=1e-3)
    # shares add as powers, not as jitters
    assert total < 0.7 * sum(jitter_seconds(value, OPEN.f_out) for value in answer.values())


def test_in_band_pumps_read_through_the_integral_path():
    loop = design_point()
    pumps, filter_psd, _ = sources(dict(LEVELS, p_up=0.0, p_dn=0.0))
    shares = loop_phase_noise(loop, pumps, filter_psd, 2e-9, 3e-9)
    in_band = (0.2 * LEVELS["i_up"] + 0.3 * LEVELS["i_dn"]) * (2 * math.pi * loop.n / loop.ii) ** 2
    assert shares["pumps"][0] == pytest.approx(in_band, rel=0.03)
    assert "ring" not in shares


def test_each_pump_state_weighs_by_its_own_time():
    only_up = dict(LEVELS, i_dn=0.0, p_dn=0.0)
    base = powers(OPEN, 2e-9, 3e-9, only_up)["pumps"]
    assert powers(OPEN, 4e-9, 3e-9, only_up)["pumps"] == pytest.approx(2 * base, rel=1e-6)
    assert powers(OPEN, 2e-9, 6e-9, only_up)["pumps"] == pytest.approx(base, rel=1e-6)
    assert base == pytest.approx(closed_form(2e-9, 3e-9, only_up)["pumps"], rel=1e-3)


def test_swapped_states_and_swapped_pumps():
    swapped = {"i_up": LEVELS["i_dn"], "i_dn": LEVELS["i_up"], "p_up": LEVELS["p_dn"], "p_dn": LEVELS["p_up"]}
    assert powers(OPEN, 3e-9, 2e-9, swapped)["pumps"] == pytest.approx(powers(OPEN, 2e-9, 3e-9)["pumps"], rel=1e-9)
    # the proportional pump's noise through the integral path would read 10^4 times higher in band
    crossed = {"i_up": LEVELS["p_up"], "i_dn": LEVELS["p_dn"], "p_up": LEVELS["i_up"], "p_dn": LEVELS["i_dn"]}
    assert powers(OPEN, 2e-9, 3e-9, crossed)["pumps"] > 1e3 * powers(OPEN, 2e-9, 3e-9)["pumps"]


def test_jitter_halves_at_twice_the_frequency():
    assert jitter_seconds(1e-5, 1400e6) == pytest.approx(jitter_seconds(1e-5, 700e6) / 2)
    assert jitter_seconds(4e-5, 700e6) == pytest.approx(2 * jitter_seconds(1e-5, 700e6))


@pytest.mark.parametrize("garble", ["nan", "negative", "short", "reversed", "length", "missing"])
def test_garbled_spectra_fail(garble):
    pumps, filter_psd, ring_psd = sources()
    freq, psd = ring_psd
    if garble == "nan":
        ring_psd = (freq, np.where(freq > 1e6, np.nan, psd))
    elif garble == "negative":
        ring_psd = (freq, -psd)
    elif garble == "short":
        ring_psd = (freq[freq > 1e6], psd[freq > 1e6])
    elif garble == "reversed":
        ring_psd = (freq[::-1], psd)
    elif garble == "length":
        ring_psd = (freq, psd[:-1])
    else:
        del pumps["i_dn"]
    with pytest.raises((ValueError, KeyError)):
        loop_phase_noise(OPEN, pumps, filter_psd, 2e-9, 3e-9, ring_psd)


def test_garbled_totals_fail():
    with pytest.raises(ValueError):
        integrate(FLAT, np.full(len(FLAT), np.nan))
    with pytest.raises(ValueError):
        jitter_seconds(math.nan, 700e6)
    with pytest.raises(ValueError):
        jitter_seconds(-1e-5, 700e6)


def test_swapped_duty_is_caught(tmp_path):
    path, = planted("noise_swapped_duty", tmp_path)
    spec = importlib.util.spec_from_file_location("noise_swapped_duty", path)
    copy = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(copy)
    only_up = dict(LEVELS, i_dn=0.0, p_dn=0.0)
    pumps, filter_psd, _ = sources(only_up)
    shares = copy.loop_phase_noise(OPEN, pumps, filter_psd, 2e-9, 3e-9)
    result = integrate(shares["freq"], shares["pumps"])
    assert result != pytest.approx(closed_form(2e-9, 3e-9, only_up)["pumps"], rel=0.1)


class Captured(Exception):
    pass


@pytest.mark.parametrize("deck", ["pumps", "filter", "ring"])
def test_noise_decks_leave_klu(monkeypatch, tmp_path, deck):
    from model import noise, ring_noise

    class KluCorner:
        vdd = 1.8
        folder = tmp_path

        def preamble(self, title):
            return f"{title}\n.include header.spice\n.option seed=1 method=trap klu\n"

    decks = []

    def run(folder, name, text, outputs=()):
        decks.append(text)
        raise Captured
    monkeypatch.setattr(noise, "run", run)
    monkeypatch.setattr(ring_noise, "run", run)
    with pytest.raises(Captured):
        if deck == "pumps":
            noise.pump_noise(KluCorner())
        elif deck == "filter":
            noise.filter_noise(KluCorner())
        else:
            ring_noise.bias_point_noise(KluCorner(), 11, 0.9, 0.9, np.full((2, 8), 0.9))
    lines = [line.strip().lower() for line in decks[0].splitlines()]
    assert lines.index(".options sparse") > lines.index(".option seed=1 method=trap klu")
    assert lines.index(".options sparse") < next(k for k, line in enumerate(lines) if line.startswith("noise "))
