import math
from dataclasses import dataclass, field, replace

import numpy as np

from model import bandwalk, blocks, calibration, ring, sequence
from model.bandwalk import accepted
from model.curve import placement_error
from model.loop import Loop, simulate
from tools import ringmeas
from tools.hkmash import hkmash
from tools.spice import SimulationError

F_REF = 100e6
LOCK_TARGETS = (600e6, 700e6, 800e6)
BAND_STEP = 1.11
START_BAND = 8
# bounds of a band's frequencies against the neighbour's scaled by BAND_STEP, for
# steps of 1.04 to 1.15; a miss is caught by the runner and measured again
GUESS_SLOW = 0.85
GUESS_FAST = 1.15
# a band with no guess yet; a faster ring is caught by the runner and measured again
START_FAST = 1.5e9
# window of a held-frequency run against the nearest band's frequency scaled by BAND_STEP
HELD_SLOW = 0.6
HELD_FAST = 1.5
# the detector's reset delay, from the block interface, not measured here
RESET_OVERLAP = 150e-12


@dataclass
class Blocks:
    """One corner's block figures: pumps at code 5, the fitted filter with its R_P
    reference, and each measured band's curve and calibration frequencies."""
    vdd: float
    pumps: dict
    lpf: dict
    coarse: dict
    curves: dict = field(default_factory=dict)
    swing_freq: dict = field(default_factory=dict)
    offsets: dict | None = None

    @property
    def vmid(self):
        return self.vdd / 2

    @property
    def vref(self):
        return self.lpf["vref"]

    def swings(self):
        """vprop while cp_p drives R_P fully UP and fully DN at code 5, and with the pumps off."""
        return (self.vref + self.pumps["ip_up"] * self.lpf["rp"],
                self.vref - self.pumps["ip_dn"] * self.lpf["rp"], self.vref)

    def held_frequency(self, band):
        """Frequency with C_I at V_mid and vprop at the R_P reference (pumps off)."""
        return self.swing_freq[band][2]


def band_walk(corner, span=(LOCK_TARGETS[0], LOCK_TARGETS[-1]), start=START_BAND, targets=LOCK_TARGETS):
    """Coarse points of the bands that can serve span, walking out from the reset band
    until a band misses span on each side, and of every band that the logic's search
    tries for each of targets. Each run's time step and windows follow from the band
    already measured."""
    vint = ring.coarse_points(corner.vdd)
    points = [(v, corner.vdd / 2) for v in vint]

    def measure(band, guess):
        name = f"model_ring_b{band:02d}"
        if guess is not None:
            try:
                return ring.band_frequencies(corner, band, points, name,
                                             slow=GUESS_SLOW * guess[0], fast=GUESS_FAST * guess[1])
            except ringmeas.TooFewCycles:
                pass
        return ring.band_frequencies(corner, band, points, name, fast=START_FAST)

    def beyond(freq, step):
        return freq[-1] < span[0] if step < 0 else freq[0] > span[1]

    def reaches(freq, step):
        return freq[0] <= span[1] if step < 0 else freq[-1] >= span[0]

    coarse = {start: measure(start, None)}
    for step in (-1, 1):
        band = start
        while 0 <= band + step <= 15:
            freq = coarse[band]
            if beyond(freq, step):
                break

            # Two bands away from the span a band is skipped: with the bank in order, it
            # lies between its neighbours, so it is measured only if the next one reaches
            # the span.
            ratio = BAND_STEP if step > 0 else 1 / BAND_STEP
            far = (freq[0] > span[1] * BAND_STEP ** 2) if step < 0 else (freq[-1] < span[0] / BAND_STEP ** 2)
            stride = 2 if far and 0 <= band + 2 * step <= 15 else 1
            landed = band + stride * step
            coarse[landed] = measure(landed, (freq[0] * ratio ** stride, freq[-1] * ratio ** stride))
            if stride == 2 and reaches(coarse[landed], step):
                coarse[band + step] = measure(band + step, (freq[0] * ratio, freq[-1] * ratio))
            band = landed

    # bands that the search tries beyond the walk, guessed from the nearest one measured
    def held(band):
        if band not in coarse:
            nearest = min(coarse, key=lambda code: abs(code - band))
            scale = BAND_STEP ** (band - nearest)
            coarse[band] = measure(band, (coarse[nearest][0] * scale, coarse[nearest][-1] * scale))
        return coarse[band][1]

    for target in targets:
        bandwalk.search(held, target)
    return dict(sorted(coarse.items()))


def served(freq, targets):
    """Targets that a band's coarse points reach."""
    return [target for target in targets if freq[0] <= target <= freq[-1]]


def search_band(held, target):
    """The band that the logic's search leaves for target, from the held frequencies (C_I at
    V_mid, pumps off) of the bands measured, which must hold every band that it tries."""
    def value(band):
        if band not in held:
            raise SimulationError(f"the search for {target / 1e6:.2f} MHz tries band {band}, which was not measured")
        return held[band]
    return bandwalk.search(value, target)[0]


def held_search(corner, target, name):
    """The band that the logic's search leaves for target, and the held frequency of each band that it
    tried, from one ring run per band at V_mid with vprop at V_mid. Each run's window is set from the
    nearest band measured so far, and a run that finds too few cycles is made again with the default
    window. Raises SearchFailed where the logic would raise cal_fail."""
    point = [(corner.vdd / 2, corner.vdd / 2)]
    held = {}

    def measure(band):
        title = f"{name}_b{band:02d}"
        if held:
            nearest = min(held, key=lambda code: abs(code - band))
            guess = BAND_STEP ** (band - nearest) * held[nearest]
            bounds = {"slow": HELD_SLOW * guess, "fast": HELD_FAST * guess}
        else:
            bounds = {"fast": START_FAST}
        try:
            held[band] = ring.band_frequencies(corner, band, point, title, **bounds)[0]
        except ringmeas.TooFewCycles:
            held[band] = ring.band_frequencies(corner, band, point, title)[0]
        return held[band]

    band, _ = bandwalk.search_or_fail(measure, target)
    return band, held


def measure_blocks(corner, bands=None, targets=LOCK_TARGETS):
    """Block figures at this corner. Every band that reaches one of the targets, and whose
    held frequency the band search accepts for it, gets a curve around its lock points. Bands named instead get theirs over the part of
    min(targets) to max(targets) that they reach. A band that the search would choose
    for a target also gets it down or up to V_mid."""
    pumps = blocks.pumps(corner)
    lpf = blocks.loop_filter(corner)
    if bands is None:
        coarse = band_walk(corner, (min(targets), max(targets)), targets=targets)
    else:
        points = [(v, corner.vdd / 2) for v in ring.coarse_points(corner.vdd)]
        coarse = {band: ring.band_frequencies(corner, band, points, f"model_ring_b{band:02d}", fast=START_FAST)
                  for band in bands}
    found = Blocks(corner.vdd, pumps, lpf, coarse)
    mid_index = 1
    held = {band: coarse[band][mid_index] for band in coarse}
    window = sequence.counts()["band_window"]

    # The search accepts a band only if its held count lies within 1/window of the
    # target, so a band further away never carries that target.
    def reach_of(band):
        if bands is not None:
            return list(targets)
        return [target for target in served(coarse[band], targets) if accepted(held[band], target, window)]

    chosen = [band for band in coarse if reach_of(band)]
    if not chosen:
        raise SimulationError("no band that the search accepts reaches the targets")

    # named bands are taken as already searched, and the nearest of them carries each target
    if bands is None:
        searched = {search_band(held, target) for target in targets}
    else:
        searched = {min(held, key=lambda band: (abs(held[band] - target), band)) for target in targets}
    low, high = ring.control_range(corner.vdd)
    for band in chosen:
        reach = reach_of(band)
        include = [found.vmid] if band in searched else []
        curve, swing = ring.measure_curve(corner, band, coarse[band], corner.vdd / 2, found.swings(),
                                          found.vmid, (min(reach), max(reach)), include)

        # the coarse points place a lock point in the flat bottom too low, so a curve
        # that misses a target is measured again out to the end of the control range
        inside = served(coarse[band], reach)
        lower = [t for t in inside if curve.lock(t, found.vref) is None and t < curve.high]
        upper = [t for t in inside if curve.lock(t, found.vref) is None and t > curve.low]
        if lower or upper:
            include += ([low] if lower else []) + ([high] if upper else [])
            curve, swing = ring.measure_curve(corner, band, coarse[band], corner.vdd / 2, found.swings(),
                                              found.vmid, (min(reach), max(reach)), include)
        found.curves[band] = curve
        found.swing_freq[band] = tuple(swing)
    return found


# calibration

def ratio_127(target):
    """127 N + F for an output frequency, the sequencer's scaled ratio."""
    n_int = int(math.floor(target / F_REF + 1e-9))
    return 127 * n_int + int(round((target / F_REF - n_int) * 127))


def filter_poles(found):
    return 2 * math.pi * found.lpf["fp_loop"], 2 * math.pi * found.lpf["f3_loop"]


def calibration_means(found, band, counts):
    """Mean UP and DN counts of the gain calibration in band. Each drive runs gain_settle
    cycles and the cycle that starts the monitor before its windows open."""
    w_p, w_3 = filter_poles(found)
    f_up, f_dn, f_mid = found.swing_freq[band]
    gap = (counts["gain_settle"] + 1) / F_REF
    return calibration.window_means(f_up, f_dn, f_mid,
                                    counts["gain_windows"] * counts["gain_window"], F_REF, w_p, w_3, gap)


def calibration_codes(found, band, target, counts):
    """Every I_P code that the calibration can choose in band for target, with None
    for cal_fail."""
    up, dn = calibration_means(found, band, counts)
    return calibration.codes(up, dn, ratio_127(target), counts["gain_target"])


def calibrated_code(found, band, target, counts=None):
    """The I_P code that the calibration chooses in band for target from the nearest
    whole count difference, the code that a preset run should use. Raises where the
    calibration fails."""
    counts = counts or sequence.counts()
    up, dn = calibration_means(found, band, counts)
    code = calibration.scaled_code(round(up - dn), ratio_127(target), counts["gain_target"])
    if code is None:
        raise SimulationError(f"band {band}: the calibration leaves 1 to 15 (cal_fail)")
    return code


# pump offsets

def measure_offsets(corner, found, band, target, code):
    """Each pump's charge a cycle at zero detector error and its charge gain, at band's lock
    voltage for target and I_P code, kept in found for the loops built at that code."""
    gains = lock_gains(found, band, target)
    if gains is None:
        raise SimulationError(f"band {band} does not reach {target / 1e6:.2f} MHz")
    found.offsets = dict(blocks.pump_offsets(corner, gains[0], code), code=code)
    return found.offsets


def offset_charge(balance, up, dn):
    """Charge a cycle at zero error that balances a model pump of these currents at balance (s),
    the balance point of the transistor pump."""
    return -balance * (up if balance > 0 else dn)


# loops

def lock_gains(found, band, target):
    """vint, K_I and K_P where band runs at target with vprop at the R_P reference."""
    curve = found.curves[band]
    vint = curve.lock(target, found.vref)
    if vint is None:
        return None
    return vint, curve.ki(vint), curve.kp_at(vint)


def build_loop(found, band, target, code, kp=None, ki=None):
    gains = lock_gains(found, band, target)
    if gains is None:
        raise SimulationError(f"band {band} does not reach {target / 1e6:.2f} MHz")
    _, ki_lock, kp_lock = gains
    pumps, lpf = found.pumps, found.lpf
    scale = code / blocks.PRESET_CODE
    loop = Loop(kp=kp or kp_lock, ki=ki or ki_lock,
                ip=scale * (pumps["ip_up"] + pumps["ip_dn"]) / 2,
                ii=(pumps["ii_up"] + pumps["ii_dn"]) / 2,
                rp=lpf["rp"], cp=lpf["cp_loop"], r3=lpf["r3"], c3=lpf["c3_loop"], ci=lpf["ci"],
                n=target / F_REF, f_ref=F_REF,
                ip_up=scale * pumps["ip_up"], ip_dn=scale * pumps["ip_dn"],
                ii_up=pumps["ii_up"], ii_dn=pumps["ii_dn"], overlap=RESET_OVERLAP)
    if found.offsets is not None:
        if found.offsets["code"] != code:
            raise SimulationError(f"pump offsets were measured at code {found.offsets['code']}, not {code}")
        loop = replace(loop, offset_i=offset_charge(found.offsets["i"]["balance"], loop.ii_up, loop.ii_dn),
                       offset_p=offset_charge(found.offsets["p"]["balance"], loop.ip_up, loop.ip_dn))
    if loop.kp <= 0 or loop.ki <= 0:
        raise SimulationError(f"band {band}: ring gain has the wrong sign")
    return loop


def placement_mv(found, targets):
    return 1e3 * max(placement_error(curve, targets, found.vref) for curve in found.curves.values())


# phase step

def step_response(found, band, code, n_int, frac, step_s, n_cycles, settle_cycles=400, frequency_error=0.0,
                  released=False):
    """Detector error (s, positive when the divider edge is late) at each reference edge
    after every reference edge from then on comes step_s later, in the loop at band and
    code with the divider at n_int + y, y from the modulator at F = frac. At the step the
    oscillator starts frequency_error (relative, positive when fast) away from the
    frequency that holds the loop, as a transistor run released from a preset vint does.

    Returns the times after the step, the error less the modulator's own divider phase
    (the running sum of y - F/127 in VCO periods), and the raw error. The loop runs
    settle_cycles with the modulator before the step so that its shaped error and the
    pumps' static offset are in the state, unless the loop is released from rest at the
    step as a preset start is.
    """
    target = (n_int + frac / 127) * F_REF
    loop = build_loop(found, band, target, code)
    y = np.asarray(hkmash(frac, settle_cycles + n_cycles), dtype=float)
    error, _ = simulate(loop, y=y, frac=frac, step_s=step_s, step_cycle=settle_cycles,
                        frequency_error=frequency_error, released=released)
    own = np.cumsum(y - frac / 127) / target
    time = np.arange(n_cycles) / F_REF
    raw = error[settle_cycles:]
    return time, raw - own[settle_cycles:], raw
