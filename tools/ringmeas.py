import os
from dataclasses import dataclass

import numpy as np

from tools import spice
from tools.edges import edges

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RING8 = os.path.join(ROOT, "spice", "ring8.spice")

CONTROL_MARGIN = 0.4
SPAN_MHZ = (600.0, 800.0)
WIDE_SPAN_MHZ = (570.0, 840.0)
STEPS_PER_CYCLE = 50
SETTLE_CYCLES = 2
MIN_CYCLES = 6
RAMP_NS = 0.2
DIVIDER_LOAD = "3f"
PHASE_LAG = 0.125
PHASE_TOLERANCE = 0.05

# The period of a steady ring wanders by about 150 ppm from cycle to cycle at 50 steps a cycle. A 6-cycle
# window reads within 45 ppm of an 8-cycle one, as close as two 8-cycle readings whose steps differ by 1 %.
WINDOW_CYCLES = 6

# the first whole cycle after the start-up kick is off by up to 0.5 %, and the ones after it are settled
START_CYCLES = 1

# a crossing counts only after the wave has fallen back below this share of the level
REARM = 0.6

MeasureError = spice.SimulationError


class TooFewCycles(MeasureError):
    pass


@dataclass
class Band:
    code: int
    low: float
    high: float


@dataclass
class Point:
    vint: float
    vprop: float
    frequency: float
    lag: float
    current: float


# edges and frequency

def rising(time, wave, level):
    return edges(time, wave, level, rearm=REARM * level)


def edges_in(time, wave, level, start, stop):
    found = rising(time, wave, level)
    return found[(found >= start) & (found <= stop)]


def frequency(time, wave, level, start, stop, min_cycles=MIN_CYCLES):
    """Mean frequency over the whole cycles between the first and last rising edge in the window."""
    found = edges_in(time, wave, level, start, stop)
    cycles = len(found) - 1
    if cycles < min_cycles:
        raise TooFewCycles(f"{max(cycles, 0)} cycles between {start:.4g} s and {stop:.4g} s, "
                           f"{min_cycles} needed")
    return cycles / (found[-1] - found[0])


def lag_fraction(time, reference, other, level, start, stop):
    """Mean delay from each rising edge of reference to the next one of other, in cycles."""
    first = edges_in(time, reference, level, start, stop)
    second = rising(time, other, level)
    if len(first) < 2:
        raise MeasureError("too few reference edges for a phase lag")
    period = (first[-1] - first[0]) / (len(first) - 1)
    lags = []
    for edge in first[:-1]:
        later = second[second > edge]
        if len(later) == 0:
            break
        lags.append((later[0] - edge) / period)
    if not lags:
        raise MeasureError("no edge of the second phase follows the reference")
    return float(np.mean(lags))


def average(time, wave, start, stop):
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError("too few samples to average")
    t = time[inside]
    w = wave[inside]
    return float(np.sum(0.5 * (w[1:] + w[:-1]) * np.diff(t)) / (t[-1] - t[0]))


def settled_from(time, wave, level, expected, tolerance, cycles=WINDOW_CYCLES):
    """Time from which every run of `cycles` cycles reads within tolerance of expected, or None.

    The answer is the first edge of the earliest window after which no window strays.
    """
    found = rising(time, wave, level)
    if len(found) <= cycles:
        return None
    means = cycles / (found[cycles:] - found[:-cycles])
    inside = np.abs(means / expected - 1) <= tolerance
    if not inside[-1]:
        return None
    outside = np.flatnonzero(~inside)
    first = 0 if outside.size == 0 else outside[-1] + 1
    return float(found[first])


def drift_ppm(time, wave, level, start, cycles):
    """Change of frequency from the first `cycles` cycles after start to the last `cycles` of the wave,
    in ppm of the first, as a magnitude, with both frequencies."""
    found = rising(time, wave, level)
    early = found[found >= start][:cycles + 1]
    late = found[-(cycles + 1):]
    if len(early) < cycles + 1 or late[0] < early[-1]:
        raise MeasureError(f"fewer than twice {cycles} cycles after {start:.4g} s")
    first = cycles / (early[-1] - early[0])
    last = cycles / (late[-1] - late[0])
    return 1e6 * abs(last / first - 1), first, last


# band plan

def ordered(bands):
    bands = sorted(bands, key=lambda band: band.code)
    codes = [band.code for band in bands]
    if len(set(codes)) != len(codes):
        raise MeasureError("a band code appears twice")
    for band in bands:
        if not band.low <= band.high:
            raise MeasureError(f"band {band.code} has its low end above its high end")
    return bands


def coverage(bands):
    bands = ordered(bands)
    if not bands:
        raise MeasureError("no bands")
    return min(band.low for band in bands), max(band.high for band in bands)


def overlaps(bands, span=SPAN_MHZ):
    """Overlap of each pair of adjacent codes whose junction lies in span, in percent.

    The overlap is the high end of the slower band less the low end of the
    next, over their mean; a gap is negative.  A faster code that does not
    reach above the slower one counts as a full gap (-100).
    """
    bands = ordered(bands)
    result = []
    for slow, fast in zip(bands, bands[1:]):
        if fast.code != slow.code + 1:
            raise MeasureError(f"band {slow.code + 1} is missing")
        ends = (slow.high, fast.low)
        if max(ends) < span[0] or min(ends) > span[1]:
            continue
        if fast.low <= slow.low or fast.high <= slow.high:
            percent = -100.0
        else:
            percent = 100.0 * (slow.high - fast.low) / (0.5 * (slow.high + fast.low))
        result.append((slow.code, percent))
    return result


def overlap_min(bands, span=SPAN_MHZ):
    pairs = overlaps(bands, span)
    if not pairs:
        raise MeasureError(f"no band junction lies within {span[0]:g} to {span[1]:g} MHz")
    return min(percent for _, percent in pairs)


def wide_overlap(bands, span=WIDE_SPAN_MHZ):
    """Least overlap in percent of the junctions within span, where the bands must also reach both ends.

    An end that the bands do not reach counts as its shortfall in percent of
    that end, so the figure is then at most zero, as it is for a gap.
    """
    low, high = coverage(bands)
    figures = [percent for _, percent in overlaps(bands, span)]
    if low > span[0]:
        figures.append(-100.0 * (low - span[0]) / span[0])
    if high < span[1]:
        figures.append(-100.0 * (span[1] - high) / span[1])
    if not figures:
        raise MeasureError(f"no band junction lies within {span[0]:g} to {span[1]:g} MHz")
    return min(figures)


def nearest(values, target):
    """Key of the value nearest target; the lower key wins a tie."""
    if not values:
        raise MeasureError("nothing to choose from")
    return min(sorted(values), key=lambda key: abs(values[key] - target))


# deck

def schedule(count, slow, window_cycles=WINDOW_CYCLES):
    """Start, window start and stop of each step, in seconds, for the slowest expected frequency."""
    settle = SETTLE_CYCLES / slow
    window = window_cycles / slow
    steps = []
    time = 0.0
    for index in range(count):
        begin = time
        open_at = begin + (START_CYCLES / slow if index == 0 else 0.0) + settle
        time = open_at + window
        steps.append((begin, open_at, time))
    return steps


def pwl(values, steps):
    words = [f"0 {values[0]:.6g}"]
    for value, (begin, _, _) in zip(values[1:], steps[1:]):
        words.append(f"{begin:.6g} {words[-1].split()[1]}")
        words.append(f"{begin + RAMP_NS * 1e-9:.6g} {value:.6g}")
    return "pwl(" + " ".join(words) + ")"


def band_bits(band):
    if not 0 <= band <= 15:
        raise MeasureError(f"band {band} is outside 0 to 15")
    return [(band >> bit) & 1 for bit in range(4)]


def deck(header, netlist, band, points, vdd, steps, max_step, waveform="ring.txt", includes=()):
    bits = [vdd * bit for bit in band_bits(band)]
    phases = " ".join(f"ph{index}" for index in range(8))
    lines = [
        f"* ring8 at band {band}, {len(points)} control points",
        f'.include "{header}"',
        f'.include "{netlist}"',
    ]
    lines += [f'.include "{path}"' for path in includes]
    lines += [
        "",
        "vdda vdda 0 {vdd}",
        "vlane vlane 0 {vdd}",
        f"vint vint 0 {pwl([point[0] for point in points], steps)}",
        f"vprop vprop 0 {pwl([point[1] for point in points], steps)}",
    ]
    lines += [f"vb{bit} b{bit} 0 {level:.6g}" for bit, level in enumerate(bits)]
    lines += [
        "",
        f"xring vdda 0 vint vprop b0 b1 b2 b3 {phases} fvco ring8",
    ]
    lines += [f"xlane{index} vlane 0 ph{index} lane_sampler" for index in range(8)]
    lines += [
        "* divider input, estimate",
        f"cdivider fvco 0 {DIVIDER_LOAD}",
        "",
        "* the balanced state is an equilibrium, so start the ring from an imbalance",
        f".ic v(xring.r0)={vdd:.6g} v(xring.r4)=0",
        ".options method=trap",
        ".save v(ph0) v(ph1) i(vdda)",
        f".tran {max_step / 10:.6g} {steps[-1][2]:.6g} 0 {max_step:.6g}",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        f"wrdata {waveform} v(ph0) v(ph1) i(vdda)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def environment(header, netlist, vdd):
    header = header or os.environ.get("SIGNOFF_HEADER")
    netlist = netlist or os.environ.get("SIGNOFF_NETLIST")
    vdd = vdd if vdd is not None else os.environ.get("SIGNOFF_VDD")
    if not header or not os.path.isfile(header):
        raise MeasureError("no header (SIGNOFF_HEADER)")
    if not netlist or not os.path.isfile(netlist):
        raise MeasureError("no cell netlist (SIGNOFF_NETLIST)")
    if vdd is None:
        raise MeasureError("no supply voltage (SIGNOFF_VDD)")
    return os.path.abspath(header), os.path.abspath(netlist), float(vdd)


# measurements

def measure(band, points, workdir, header=None, netlist=None, vdd=None,
            slow=300e6, fast=2.5e9, name=None, window_cycles=WINDOW_CYCLES, includes=()):
    """Frequency, ph1 lag and supply current at each (vint, vprop) point of one band.

    slow and fast bound the expected frequencies: the windows hold
    window_cycles cycles at slow, and the time step gives STEPS_PER_CYCLE
    steps a cycle at fast. A window may start just after an edge, so it is
    read from one whole cycle fewer than it holds.
    """
    header, netlist, vdd = environment(header, netlist, vdd)
    if not points:
        raise MeasureError("no control points")
    band_bits(band)
    name = name or f"band{band:02d}"
    os.makedirs(workdir, exist_ok=True)
    steps = schedule(len(points), slow, window_cycles=window_cycles)
    waveform = f"{name}.txt"
    text = deck(header, netlist, band, points, vdd, steps, 1.0 / (STEPS_PER_CYCLE * fast), waveform, includes)
    spice.run(workdir, name, text, outputs=[waveform])

    columns = spice.read_table(os.path.join(workdir, waveform), ["v(ph0)", "v(ph1)", "i(vdda)"])
    time = columns["time"]
    if time[-1] < 0.999 * steps[-1][2]:
        raise MeasureError(f"{name}: transient stopped at {time[-1]:.4g} s")
    level = vdd / 2
    result = []
    for (vint, vprop), (_, open_at, stop) in zip(points, steps):
        value = frequency(time, columns["v(ph0)"], level, open_at, stop, min(MIN_CYCLES, window_cycles - 1))
        lag = lag_fraction(time, columns["v(ph0)"], columns["v(ph1)"], level, open_at, stop)
        if abs(lag - PHASE_LAG) > PHASE_TOLERANCE:
            raise MeasureError(f"{name}: ph1 lags ph0 by {lag:.3f} cycle, not {PHASE_LAG}, "
                               f"at vint {vint:.3f} V")
        current = -average(time, columns["i(vdda)"], open_at, stop)
        result.append(Point(vint, vprop, value, lag, current))
    return result


def gain_points(vint, vprop, delta):
    return [(vint, vprop), (vint + delta, vprop), (vint - delta, vprop),
            (vint, vprop + delta), (vint, vprop - delta)]


def gains_from(points, delta):
    """Centre frequency and K_I, K_P in Hz/V from the five gain_points results."""
    if len(points) != 5:
        raise MeasureError("gains need exactly five points")
    centre, up, down, high, low = (point.frequency for point in points)
    return centre, (up - down) / (2 * delta), (high - low) / (2 * delta)


def gains(band, vint, vprop, workdir, delta=0.05, **options):
    """Frequency and K_I, K_P (Hz/V) of one band at one control point."""
    points = measure(band, gain_points(vint, vprop, delta), workdir, name=f"gain{band:02d}", **options)
    return gains_from(points, delta)


def grid(low, high, step):
    """Points from low to high no further apart than step, both ends included."""
    if not high > low or not step > 0:
        raise MeasureError(f"no grid from {low:.3f} to {high:.3f} V in steps of {step:.3f} V")
    count = max(int(np.ceil((high - low) / step - 1e-9)), 1)
    return [float(value) for value in np.linspace(low, high, count + 1)]


def tuning_curve(band, vint, vprop, workdir, kp_vint=(), delta=0.05, name=None, **options):
    """One band's frequency at every vint (vprop held) and K_P at every kp_vint, from one transient.

    The result is a TuningCurve, which gives the frequency and K_I anywhere
    between its points and places a lock voltage; K_P is a central difference
    of +-delta on vprop.
    """
    vint = [float(value) for value in vint]
    kp_vint = [float(value) for value in kp_vint] or [vint[len(vint) // 2]]
    points = [(value, vprop) for value in vint]
    for value in kp_vint:
        points += [(value, vprop + delta), (value, vprop - delta)]
    measured = measure(band, points, workdir, name=name or f"curve{band:02d}", **options)
    freq = [point.frequency for point in measured[:len(vint)]]
    pairs = measured[len(vint):]
    kp = [(pairs[2 * k].frequency - pairs[2 * k + 1].frequency) / (2 * delta) for k in range(len(kp_vint))]
    return curve_from(band, vint, freq, vprop, kp_vint, kp)


def curve_from(band, vint, freq, vprop, kp_vint, kp):
    """TuningCurve of measured points. In a band's flat bottom the scatter of the
    windows exceeds the slope, so points that do not rise there are left out."""
    from model.curve import TuningCurve
    from model.ring import rising as rising_points

    kept_v, kept_f = rising_points(list(vint), list(freq))
    return TuningCurve(band, tuple(kept_v), tuple(kept_f), vprop, tuple(kp_vint), tuple(kp))


def widest_within(vint, values, ratio):
    """Ends of the widest run of adjacent positive points whose largest value is at most ratio times the smallest."""
    if len(vint) != len(values) or len(vint) < 2:
        raise MeasureError("a range needs at least two points")
    order = np.argsort(vint)
    vint = [float(vint[index]) for index in order]
    values = np.asarray(values, dtype=float)[order]
    if not np.any(values > 0):
        raise MeasureError("no positive value")
    best = None
    for first in range(len(vint)):
        if values[first] <= 0:
            continue
        if best is None:
            best = (vint[first], vint[first])
        for last in range(first + 1, len(vint)):
            run = values[first:last + 1]
            if run.min() <= 0 or run.max() > ratio * run.min():
                break
            if vint[last] - vint[first] > best[1] - best[0]:
                best = (vint[first], vint[last])
    return best
