from pathlib import Path

import numpy as np

from model.curve import TuningCurve
from tools.spice import SimulationError
from tools import ringmeas

RING8 = Path(ringmeas.RING8)
CONTROL_MARGIN = ringmeas.CONTROL_MARGIN
CURVE_STEP = 0.05
# above vdd/2 + KNEE_CLEARANCE the curve bends gently and the grid may be twice as wide
CURVE_STEP_HIGH = 0.2
KNEE_CLEARANCE = 0.1
CURVE_MARGIN = 0.1
MIN_WIDTH = 0.3
MIN_POINTS = 5
KP_STEP = 0.3
KP_DELTA = 0.05
# a point that reads below its lower neighbour by no more than this share is dropped
FLAT_TOLERANCE = 2e-4
FAST_MARGIN = 1.1
# a lock point predicted from another band lies this close to the measured one
NEAR_ROOM = 0.02


def control_range(vdd):
    return CONTROL_MARGIN, vdd - CONTROL_MARGIN


def band_frequencies(corner, band, points, name, slow=300e6, fast=2.5e9):
    """Ring frequency (Hz) at each (vint, vprop) point of one band, one transient. A run
    that finds a point above fast is made again with the time step that point needs."""
    for _ in range(2):
        results = ringmeas.measure(band, points, str(corner.folder), header=str(corner.header),
                                   netlist=str(corner.netlist), vdd=corner.vdd,
                                   slow=slow, fast=fast, name=name)
        if len(results) != len(points):
            raise SimulationError(f"{name}: {len(results)} results for {len(points)} points")
        top = max(point.frequency for point in results)
        if top <= fast:
            return [point.frequency for point in results]
        fast = FAST_MARGIN * top
    raise SimulationError(f"{name}: the ring runs above {fast / 1e6:.0f} MHz")


def coarse_points(vdd):
    low, high = control_range(vdd)
    return [low, vdd / 2, high]


def rising(vint, freq, tolerance=FLAT_TOLERANCE):
    """The points of a curve that rise, dropping each point that reads at or below the
    last kept one by no more than tolerance of its frequency (the flat bottom of a band,
    where the measurement's own scatter exceeds the slope)."""
    kept_v, kept_f = [vint[0]], [freq[0]]
    for v, f in zip(vint[1:], freq[1:]):
        if f > kept_f[-1]:
            kept_v.append(v)
            kept_f.append(f)
        elif kept_f[-1] - f > tolerance * f:
            raise SimulationError(f"ring frequency falls by {(kept_f[-1] - f) / 1e3:.0f} kHz "
                                  f"from vint {kept_v[-1]:.3f} V to {v:.3f} V")
    return kept_v, kept_f


def grid(low, high, step=CURVE_STEP):
    """Points from low to high no further apart than step, both ends included."""
    count = max(int(np.ceil((high - low) / step - 1e-9)), 1)
    return list(np.linspace(low, high, count + 1))


def curve_grid(vdd):
    """vint points of a full curve: CURVE_STEP up to the knee's clearance above vdd/2,
    CURVE_STEP_HIGH above it."""
    low, high = control_range(vdd)
    knee = min(vdd / 2 + KNEE_CLEARANCE, high)
    fine = grid(low, knee)
    return fine + [v for v in grid(knee, high, CURVE_STEP_HIGH) if v > knee + 1e-9]


def curve_range(vint, freq, span, vdd, include=()):
    """vint range that reaches span on a band's coarse points, widened by CURVE_MARGIN
    and to every vint in include, within the control range."""
    low, high = control_range(vdd)
    vint = np.asarray(vint, dtype=float)
    freq = np.asarray(freq, dtype=float)
    if np.any(np.diff(freq) <= 0):
        raise SimulationError("ring frequency does not rise with vint")
    start = np.interp(span[0], freq, vint) if freq[0] < span[0] else low
    stop = np.interp(span[1], freq, vint) if freq[-1] > span[1] else high

    # A flat bottom keeps the curve below the chord, so a target under the middle
    # point can lock anywhere from the chord's estimate up to that point.
    if span[0] < freq[1]:
        stop = max(stop, vint[1])

    start = max(min([start] + list(include)) - CURVE_MARGIN, low)
    stop = min(max([stop] + list(include)) + CURVE_MARGIN, high)

    # a flat bottom may lose points as scatter, so no range is narrower than MIN_WIDTH
    missing = MIN_WIDTH - (stop - start)
    if missing > 0:
        start, stop = max(start - missing / 2, low), min(stop + missing / 2, high)
        start, stop = max(min(start, stop - MIN_WIDTH), low), min(max(stop, start + MIN_WIDTH), high)
    return start, stop


def kp_points(dense, step=KP_STEP):
    """Points of dense no more than step apart, from its first to its last, where K_P is taken."""
    picks = [dense[0]]
    while picks[-1] < dense[-1]:
        within = [v for v in dense if picks[-1] < v <= picks[-1] + step + 1e-9]
        picks.append(within[-1] if within else min(v for v in dense if v > picks[-1]))
    return picks


def interval(dense, v):
    """Index of the grid interval that holds v, the end intervals taking what lies beyond."""
    return min(max(int(np.searchsorted(dense, v, side="right")) - 1, 0), len(dense) - 2)


def read_points(dense, locks, room=0.0):
    """Grid points on which the cubic at each of locks (moved by up to room) rests: the ends of its
    interval and one point beyond each."""
    read = set()
    for v in locks:
        first, last = interval(dense, v - room), interval(dense, v + room)
        read.update(dense[max(first - 1, 0):last + 3])
    return read


def measure_curve(corner, band, coarse_freq, vprop_0, swings, vmid, span, include=(), near=None):
    """A band's tuning curve over the vint range it needs, K_P along it, and its
    frequencies at vint = vmid with vprop at each of swings (the calibration's drive,
    then the R_P reference).

    The curve's points lie on a grid of CURVE_STEP, and K_P is a central difference
    of +-KP_DELTA on vprop at grid points no more than KP_STEP apart. The curve's point
    there is measured at vprop_0 as well, because the pair's mean sits above it by half
    the curvature in vprop times KP_DELTA squared, which is more than the flat bottom of
    a band rises in one grid step. The drive points go first because the first point of
    a run reads the ring before it has settled.

    near maps targets to lock points predicted from another band, where nothing but the lock
    points reads the curve. Grid points away from them are then left out, apart from the K_P
    pairs. A lock point that lands beside a point left out has the curve measured again whole.
    """
    vint_coarse = coarse_points(corner.vdd)
    start, stop = curve_range(vint_coarse, coarse_freq, span, corner.vdd, include)

    # Above the knee the grid is wider than the margin, so the grid point beyond an
    # end is taken where the range would otherwise stop short of its lock points.
    full = curve_grid(corner.vdd)
    first = max([v for v in full if v <= start + CURVE_MARGIN + 1e-6], default=full[0])
    last = min([v for v in full if v >= stop - CURVE_MARGIN - 1e-6], default=full[-1])
    dense = [v for v in full if min(first, start) - 1e-6 <= v <= max(last, stop) + 1e-6]
    if len(dense) < MIN_POINTS:
        dense = list(np.linspace(start, stop, MIN_POINTS))
    paired = kp_points(dense)
    single = [v for v in dense if v not in paired]
    if near:
        read = read_points(dense, near.values(), NEAR_ROOM)
        single = [v for v in single if v in read]
    single = sorted(single + paired)

    # the reference point needs no run of its own: the coarse run held vmid at vprop_0
    drives = list(swings[:2])
    points = [(vmid, swing) for swing in drives]
    points += [(v, vprop_0) for v in single]
    for v in paired:
        points += [(v, vprop_0 + KP_DELTA), (v, vprop_0 - KP_DELTA)]

    # the calibration's swing moves the ring by up to about 8 %
    f_mid = np.interp(vmid, vint_coarse, coarse_freq)
    slow = 0.95 * min(np.interp(dense[0], vint_coarse, coarse_freq), 0.9 * f_mid)
    fast = 1.05 * max(np.interp(dense[-1], vint_coarse, coarse_freq), 1.1 * f_mid)
    name = f"model_curve_b{band:02d}"
    try:
        measured = band_frequencies(corner, band, points, name, slow=slow, fast=fast)
    except ringmeas.TooFewCycles:
        measured = band_frequencies(corner, band, points, name, slow=0.7 * slow, fast=1.2 * fast)

    swing_freq = measured[:len(drives)]
    lone = dict(zip(single, measured[len(drives):len(drives) + len(single)]))
    pairs = measured[len(drives) + len(single):]
    kp = [(pairs[2 * k] - pairs[2 * k + 1]) / (2 * KP_DELTA) for k in range(len(paired))]
    kept = [v for v in dense if v in lone]
    curve_v, curve_f = rising(kept, [lone[v] for v in kept])
    curve = TuningCurve(band, tuple(curve_v), tuple(curve_f), vprop_0, tuple(paired), tuple(kp))
    if near:
        locks = [curve.lock(target, swings[2]) for target in near]
        if any(v is not None and not read_points(dense, [v]) <= set(kept) for v in locks):
            return measure_curve(corner, band, coarse_freq, vprop_0, swings, vmid, span, include)
    held = f_mid + curve.kp_at(vmid) * (swings[2] - vprop_0)
    return curve, swing_freq + [held]
