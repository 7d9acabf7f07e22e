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
START_BAND = 8
# the bank's steps between adjacent bands lie within these ratios
BANK_STEPS = (1.04, 1.15)
# room around a held-frequency run's window from the nearest band, scaled by BANK_STEPS; a miss is
# caught by the runner and measured again
HELD_SLOW = 0.9
HELD_FAST = 1.1
# a band with no guess yet; a faster ring is caught by the runner and measured again
START_FAST = 1.5e9
# window of the run at the ends of the control range against the band's held frequency
ENDS_SLOW = 0.75
ENDS_FAST = 1.35
# scaled ends count as reaching a target this close to it, since the bank's scaling holds to
# about 0.4 %; a band that then misses gets no lock point from its curve
ENDS_MARGIN = 0.02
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
    measured_ends: set = field(default_factory=set)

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


def held_frequency(corner, band, held, name):
    """Frequency of band with vint and vprop at V_mid, from one ring run whose window is set by the
    bank's steps from the nearest band in held. A run that finds too few cycles is made again with
    the default window."""
    point = [(corner.vdd / 2, corner.vdd / 2)]
    title = f"{name}_b{band:02d}"
    if held:
        nearest = min(held, key=lambda code: abs(code - band))
        guesses = sorted(held[nearest] * step ** (band - nearest) for step in BANK_STEPS)
        bounds = {"slow": HELD_SLOW * guesses[0], "fast": HELD_FAST * guesses[1]}
    else:
        bounds = {"fast": START_FAST}
    try:
        return ring.band_frequencies(corner, band, point, title, **bounds)[0]
    except ringmeas.TooFewCycles:
        return ring.band_frequencies(corner, band, point, title)[0]


def band_walk(corner, targets=LOCK_TARGETS, name="model_ring"):
    """Coarse points of every band that the logic's search tries for one of targets or can end on
    for it. Each band gets one held-frequency run. The ends of the control range are measured in the
    band that the search leaves for the middle target and scaled to the others by their held
    frequencies, because the bank scales a band's whole curve. Returns the coarse points and the
    band whose ends were measured."""
    held = {}
    window = sequence.counts()["band_window"]

    def measure(band):
        if band not in held:
            held[band] = held_frequency(corner, band, held, name)
        return held[band]

    for target in targets:
        bandwalk.search(measure, target)

    # the bank is in order, so the bands that the search can end on for a target are closed
    # off by a band on each side that lies outside its window
    for target in targets:
        below = max((band for band in held if held[band] <= target), default=None)
        above = min((band for band in held if held[band] > target), default=None)
        for band in range(above if below is None else below, (below if above is None else above) + 1):
            measure(band)
        for band, step in ((below, -1), (above, 1)):
            while band is not None and 0 <= band + step <= 15 and accepted(held[band], target, window):
                band += step
                measure(band)

    reference = search_band(held, sorted(targets)[len(targets) // 2])
    mid = corner.vdd / 2
    low, high = ring.control_range(corner.vdd)
    points = [(low, mid), (high, mid)]
    title = f"{name}_ends_b{reference:02d}"
    try:
        ends = ring.band_frequencies(corner, reference, points, title, slow=ENDS_SLOW * held[reference],
                                     fast=ENDS_FAST * held[reference])
    except ringmeas.TooFewCycles:
        ends = ring.band_frequencies(corner, reference, points, title)
    coarse = {band: [ends[0] * value / held[reference], value, ends[1] * value / held[reference]]
              for band, value in sorted(held.items())}
    coarse[reference] = [ends[0], held[reference], ends[1]]
    return coarse, reference


def served(freq, targets, margin=0.0):
    """Targets that a band's coarse points reach, with margin (a share) on each end."""
    return [target for target in targets if freq[0] * (1 - margin) <= target <= freq[-1] * (1 + margin)]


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
    tried, from one ring run per band at V_mid with vprop at V_mid. Raises SearchFailed where the logic
    would raise cal_fail."""
    held = {}

    def measure(band):
        held[band] = held_frequency(corner, band, held, name)
        return held[band]

    band, _ = bandwalk.search_or_fail(measure, target)
    return band, held


def measure_blocks(corner, bands=None, targets=LOCK_TARGETS):
    """Block figures at this corner. Every band that the search can end on for one of the
    targets, and that reaches it, gets a curve around its lock points. Bands named instead get
    theirs over the part of min(targets) to max(targets) that they reach. A band that the search
    would choose for a target also gets it down or up to V_mid."""
    pumps = blocks.pumps(corner)
    lpf = blocks.loop_filter(corner)
    if bands is None:
        coarse, reference = band_walk(corner, targets)
        measured = {reference}
    else:
        points = [(v, corner.vdd / 2) for v in ring.coarse_points(corner.vdd)]
        coarse = {band: ring.band_frequencies(corner, band, points, f"model_ring_b{band:02d}", fast=START_FAST)
                  for band in bands}
        measured = set(bands)
    found = Blocks(corner.vdd, pumps, lpf, coarse, measured_ends=measured)
    mid_index = 1
    held = {band: coarse[band][mid_index] for band in coarse}
    window = sequence.counts()["band_window"]

    # The search accepts a band only if its held count lies within 1/window of the
    # target, so a band further away never carries that target.
    def reach_of(band):
        if bands is not None:
            return list(targets)
        return [target for target in served(coarse[band], targets, margin(band))
                if accepted(held[band], target, window)]

    def margin(band):
        return 0.0 if band in measured else ENDS_MARGIN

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
        # named bands may be read anywhere, and a searched band's acquisition runs from V_mid
        near = None if bands is not None or band in searched else predicted_locks(found, band, reach, held)
        curve, swing = ring.measure_curve(corner, band, coarse[band], corner.vdd / 2, found.swings(),
                                          found.vmid, (min(reach), max(reach)), include, near)

        # the coarse points place a lock point in the flat bottom too low, so a curve
        # that misses a target is measured again out to the end of the control range
        inside = served(coarse[band], reach, margin(band))
        lower = [t for t in inside if curve.lock(t, found.vref) is None and t < curve.high]
        upper = [t for t in inside if curve.lock(t, found.vref) is None and t > curve.low]
        if lower or upper:
            include += ([low] if lower else []) + ([high] if upper else [])
            curve, swing = ring.measure_curve(corner, band, coarse[band], corner.vdd / 2, found.swings(),
                                              found.vmid, (min(reach), max(reach)), include)
        found.curves[band] = curve
        found.swing_freq[band] = tuple(swing)
    return found


def predicted_locks(found, band, targets, held):
    """Lock point of each target in band from the nearest band whose curve reaches all of them once
    scaled, since the bank scales a curve by the ratio of the held frequencies, or None."""
    for other in sorted(found.curves, key=lambda code: (abs(code - band), code)):
        scale = held[other] / held[band]
        locks = {target: found.curves[other].lock(target * scale, found.vref) for target in targets}
        if None not in locks.values():
            return locks
    return None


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


def pump_loop(pumps, lpf, kp, ki, target, code):
    """The linear loop at target and I_P code from the pumps measured at code 5, the fitted
    filter and the ring's gains."""
    scale = code / blocks.PRESET_CODE
    return Loop(kp=kp, ki=ki, ip=scale * (pumps["ip_up"] + pumps["ip_dn"]) / 2,
                ii=(pumps["ii_up"] + pumps["ii_dn"]) / 2,
                rp=lpf["rp"], cp=lpf["cp_loop"], r3=lpf["r3"], c3=lpf["c3_loop"], ci=lpf["ci"],
                n=target / F_REF, f_ref=F_REF,
                ip_up=scale * pumps["ip_up"], ip_dn=scale * pumps["ip_dn"],
                ii_up=pumps["ii_up"], ii_dn=pumps["ii_dn"], overlap=RESET_OVERLAP)


def build_loop(found, band, target, code, kp=None, ki=None):
    gains = lock_gains(found, band, target)
    if gains is None:
        raise SimulationError(f"band {band} does not reach {target / 1e6:.2f} MHz")
    _, ki_lock, kp_lock = gains
    loop = pump_loop(found.pumps, found.lpf, kp or kp_lock, ki or ki_lock, target, code)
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
