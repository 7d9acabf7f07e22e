import math
from dataclasses import dataclass, replace

import numpy as np

# frequency unit of the transimpedance coefficients, which keeps them near unity
FILTER_SCALE = 2 * math.pi * 10e6


@dataclass(frozen=True)
class Loop:
    kp: float                 # Hz/V, proportional port
    ki: float                 # Hz/V, integral port
    ip: float                 # A, proportional pump (UP and DN mean)
    ii: float                 # A, integral pump
    rp: float
    cp: float
    r3: float
    c3: float
    ci: float
    n: float                  # mean divider ratio, f_out / f_ref
    f_ref: float = 100e6
    ip_up: float | None = None
    ip_dn: float | None = None
    ii_up: float | None = None
    ii_dn: float | None = None
    overlap: float = 0.0      # s, both pumps on while the detector resets
    offset_i: float | None = None   # C a cycle of cp_i at zero error, in place of the overlap's
    offset_p: float | None = None
    # vprop / i(vpf) as ascending powers of s / FILTER_SCALE, in place of the two poles
    prop_numerator: tuple | None = None
    prop_denominator: tuple | None = None

    @property
    def w_c(self):
        return self.kp * self.ip * self.rp / self.n

    @property
    def w_z(self):
        return self.ki * self.ii / (self.ci * self.kp * self.ip * self.rp)

    @property
    def w_p(self):
        return math.inf if self.cp == 0 else 1 / (self.rp * self.cp)

    @property
    def w_3(self):
        return math.inf if self.c3 == 0 else 1 / (self.r3 * self.c3)

    @property
    def f_out(self):
        return self.n * self.f_ref


def design_point(f_c=0.6e6, n=7.0, f_ref=100e6, kp=100e6, ki=100e6):
    w_c = 2 * math.pi * f_c
    ip = 40e-6
    rp = w_c * n / (kp * ip)
    ii = 2e-6
    ci = ki * ii / (w_c / 5 * kp * ip * rp)
    return Loop(kp=kp, ki=ki, ip=ip, ii=ii, rp=rp, cp=1 / (6 * w_c * rp),
                r3=10e3, c3=1 / (15 * w_c * 10e3), ci=ci, n=n, f_ref=f_ref)


def proportional_shape(loop, s):
    """vprop / i(vpf) over its value at DC."""
    if loop.prop_numerator is None:
        return 1 / ((1 + s / loop.w_p) * (1 + s / loop.w_3))
    x = s / FILTER_SCALE
    numerator = np.polyval(loop.prop_numerator[::-1], x)
    return numerator / np.polyval(loop.prop_denominator[::-1], x) / loop.prop_numerator[0]


def fit_transimpedance(freq, transimpedance, zeros=2, poles=4, iterations=30, tolerance=0.05):
    """Numerator and denominator (ascending powers of s / FILTER_SCALE, the denominator's
    first 1) of the rational function nearest a measured vprop / i(vpf), by reweighted
    linear least squares. The poles must be stable, the zeros in the left half-plane and
    the fit within tolerance of every point."""
    freq = np.asarray(freq, dtype=float)
    measured = np.asarray(transimpedance, dtype=complex)
    if freq.size < 2 * (zeros + poles) or not np.all(np.isfinite(measured)) or np.any(measured == 0):
        raise ValueError("the transimpedance is short, zero or not finite")
    x = 2j * np.pi * freq / FILTER_SCALE
    weight = 1 / np.abs(measured)
    denominator_at = np.ones_like(x)
    for _ in range(iterations):
        columns = [x ** k for k in range(zeros + 1)] + [-measured * x ** k for k in range(1, poles + 1)]
        basis = np.column_stack(columns) * (weight / denominator_at)[:, None]
        target = measured * weight / denominator_at
        solution, *_ = np.linalg.lstsq(np.vstack([basis.real, basis.imag]),
                                       np.concatenate([target.real, target.imag]), rcond=None)
        numerator = solution[:zeros + 1]
        denominator = np.concatenate(([1.0], solution[zeros + 1:]))
        denominator_at = np.polyval(denominator[::-1], x)

    fitted = np.polyval(numerator[::-1], x) / denominator_at
    residual = float(np.max(np.abs(fitted / measured - 1)))
    if not np.all(np.roots(denominator[::-1]).real < 0) or not np.all(np.roots(numerator[::-1]).real < 0):
        raise ValueError("the fitted transimpedance has a pole or zero in the right half-plane")
    if residual > tolerance or not numerator[0] > 0:
        raise ValueError(f"the fitted transimpedance misses the measured one by {100 * residual:.1f} %")
    return tuple(float(value) for value in numerator), tuple(float(value) for value in denominator)


def open_loop(loop, w, delay=True):
    s = 1j * np.asarray(w, dtype=float)
    gain = loop.w_c / s * (loop.w_z / s + proportional_shape(loop, s))
    if delay:
        gain = gain * np.exp(-s / (2 * loop.f_ref))
    return gain


# frequency-domain figures

def _grid(gain, lo=1e3, hi=1e10, points=4000):
    w = np.logspace(math.log10(lo), math.log10(hi), points)
    g = gain(w)
    if not np.all(np.isfinite(g)):
        raise ValueError("open-loop gain is not finite on the grid")
    return w, g


def _refine(func, lo, hi, count=80):
    f_lo = func(lo)
    for _ in range(count):
        mid = math.sqrt(lo * hi)
        if (func(mid) > 0) == (f_lo > 0):
            lo, f_lo = mid, func(mid)
        else:
            hi = mid
    return math.sqrt(lo * hi)


def crossover(gain):
    w, g = _grid(gain)
    above = np.abs(g) >= 1
    if not above[0] or above[-1]:
        raise ValueError("no unity-gain crossover on the grid")
    k = int(np.argmin(above)) - 1
    return _refine(lambda x: abs(gain(np.array([x]))[0]) - 1, w[k], w[k + 1])


def phase_margin(gain):
    w_c = crossover(gain)
    w = np.logspace(3, math.log10(w_c), 2000)
    phase = np.unwrap(np.angle(gain(w)))
    # integrators put the low end at -180 degrees or below, never above zero
    phase -= 2 * math.pi * math.ceil(phase[0] / (2 * math.pi))
    return math.degrees(math.pi + phase[-1])


def closed_loop_bandwidth(gain):
    w, g = _grid(gain)
    h = np.abs(g / (1 + g))
    limit = 1 / math.sqrt(2)
    below = h < limit
    k_peak = int(np.argmax(h))
    after = np.nonzero(below[k_peak:])[0]
    if h[0] < limit or len(after) == 0:
        raise ValueError("closed-loop response has no -3 dB point on the grid")
    k = k_peak + int(after[0]) - 1

    def excess(x):
        gx = gain(np.array([x]))[0]
        return abs(gx / (1 + gx)) - limit
    return _refine(excess, w[k], w[k + 1])


# bandwidth and margin limits of the specification
BANDWIDTH_LIMITS = (0.7e6, 1.6e6)
MARGIN_LIMIT = 50.0


def inside_limits(result):
    """Whether figures() of a loop meet the specification's bandwidth and margin."""
    return BANDWIDTH_LIMITS[0] <= result["bw"] <= BANDWIDTH_LIMITS[1] and result["pm_deg"] >= MARGIN_LIMIT


def figures(loop, delay=True):
    gain = lambda w: open_loop(loop, w, delay)
    return {
        "f_c": crossover(gain) / (2 * math.pi),
        "pm_deg": phase_margin(gain),
        "bw": closed_loop_bandwidth(gain) / (2 * math.pi),
    }


# discrete-time phase-domain simulation

def _expm(a):
    norm = np.max(np.sum(np.abs(a), axis=1))
    squarings = max(0, int(math.ceil(math.log2(norm))) + 1) if norm > 0 else 0
    scaled = a / 2 ** squarings
    result = np.eye(len(a))
    term = np.eye(len(a))
    for k in range(1, 20):
        term = term @ scaled / k
        result = result + term
    for _ in range(squarings):
        result = result @ result
    return result


def proportional_filter(loop):
    """A, B and C of the proportional path, with the cp_p current as input and vprop as output."""
    if loop.prop_numerator is None:
        # states: v_cp (across C_P), v_prop
        if not math.isfinite(loop.w_3):
            raise ValueError("the time-domain model needs a finite w_3")
        a = np.array([[-loop.w_p if math.isfinite(loop.w_p) else 0.0, 0.0], [loop.w_3, -loop.w_3]])
        return a, np.array([1 / loop.cp, 0.0]), np.array([0.0, 1.0])

    # controllable canonical form in s / FILTER_SCALE, scaled to R_P at DC
    numerator = np.asarray(loop.prop_numerator, dtype=float) * loop.rp / loop.prop_numerator[0]
    denominator = np.asarray(loop.prop_denominator, dtype=float)
    order = denominator.size - 1
    if numerator.size > order:
        raise ValueError("the transimpedance must fall at high frequency")
    top = denominator[-1]
    a = np.zeros((order, order))
    a[:-1, 1:] = FILTER_SCALE * np.eye(order - 1)
    a[-1, :] = -FILTER_SCALE * denominator[:-1] / top
    b = np.zeros(order)
    b[-1] = FILTER_SCALE
    c = np.zeros(order)
    c[:numerator.size] = numerator / top
    return a, b, c


def _dynamics(loop):
    """A of the whole loop and the input vectors of cp_i and cp_p. States: v_int, the
    proportional filter's own, excess vco phase in cycles."""
    filter_a, filter_b, filter_c = proportional_filter(loop)
    order = len(filter_a)
    a = np.zeros((order + 2, order + 2))
    a[1:-1, 1:-1] = filter_a
    a[-1, 0] = loop.ki
    a[-1, 1:-1] = loop.kp * filter_c
    b_int = np.zeros(order + 2)
    b_int[0] = 1 / loop.ci
    b_prop = np.zeros(order + 2)
    b_prop[1:-1] = filter_b
    return a, b_int, b_prop, filter_c


def _input_integral(a, inputs):
    """Function of tau that gives the integral of exp(a t) over 0 to tau times each input."""
    size, count = len(a), inputs.shape[1]
    augmented = np.zeros((size + count, size + count))
    augmented[:size, :size] = a
    augmented[:size, size:] = inputs

    def integral(tau):
        if tau <= 0:
            return np.zeros((size, count))
        return _expm(augmented * tau)[:size, size:]
    return integral


def simulate(loop, y=None, frac=0, step_s=0.0, step_cycle=0, n_cycles=None, frequency_error=0.0,
             released=False, divider_start=0.0, pulses=False):
    """Detector error (s, positive when the divider is late) and excess output phase
    (VCO cycles) at every reference edge. y[k] sets the divider cycle that ends at edge k,
    and divider_start is the divider's phase (VCO cycles) before the first. From step_cycle
    on, the reference edges come step_s later and the oscillator starts frequency_error
    (relative, positive when fast) away from the frequency that holds the loop. A released
    loop starts at step_cycle from rest, with the filter at its preset and no phase error,
    as after the sequencer's preset hold, instead of from its own lock.

    Each pump's charge lands as an impulse at the reference edge, or with pulses as the
    detector's own pulses in time, DN from an early divider edge and both pumps through
    the reset overlap."""
    if y is None:
        if n_cycles is None:
            raise ValueError("give y or n_cycles")
        y = np.zeros(n_cycles)
    y = np.asarray(y, dtype=float)
    count = len(y)
    frac_part = frac / 127
    f0 = loop.n * loop.f_ref
    period = 1 / loop.f_ref
    up_p = loop.ip_up if loop.ip_up is not None else loop.ip
    dn_p = loop.ip_dn if loop.ip_dn is not None else loop.ip
    up_i = loop.ii_up if loop.ii_up is not None else loop.ii
    dn_i = loop.ii_dn if loop.ii_dn is not None else loop.ii

    a, b_int, b_prop, filter_c = _dynamics(loop)
    inputs = np.column_stack([b_int, b_prop])
    transition = _expm(a * period)
    integral = _input_integral(a, inputs)
    whole = integral(period)
    overlap_tail = whole - integral(period - loop.overlap)

    # currents of each pump (columns cp_i, cp_p) while UP alone, DN alone and both are on
    up = np.array([up_i, up_p])
    dn = np.array([dn_i, dn_p])
    both = up - dn
    for pump, offset in enumerate((loop.offset_i, loop.offset_p)):
        if offset is not None and pulses:
            if not loop.overlap > 0:
                raise ValueError("a pump's charge at zero error needs the reset overlap to land in")
            both[pump] = offset / loop.overlap

    state = np.zeros(len(a))
    divider_phase = divider_start + np.cumsum(y - frac_part)
    error = np.empty(count)
    phase = np.empty(count)
    for k in range(count):
        # The starting error goes on the integral node. To the linear loop this is the
        # same as an oscillator that stays off by as much.
        if k == step_cycle:
            if released:
                state[:] = 0.0
            state[0] += frequency_error * f0 / loop.ki
        offset = step_s if k >= step_cycle else 0.0
        deviation = loop.ki * state[0] + loop.kp * (filter_c @ state[1:-1])
        e = (divider_phase[k] - state[-1]) / (f0 + deviation) - offset
        error[k] = e

        if not pulses:
            phase[k] = state[-1]
            on_up = loop.overlap + max(e, 0.0)
            on_dn = loop.overlap + max(-e, 0.0)
            state = state + inputs @ np.array([
                charge(up_i, dn_i, on_up, on_dn, loop.overlap, loop.offset_i),
                charge(up_p, dn_p, on_up, on_dn, loop.overlap, loop.offset_p)])
            state = transition @ state
            continue

        # An early divider edge starts DN in the cycle before, so that part lands before
        # this edge's phase is taken.
        if e < 0:
            state = state - integral(-e) @ dn
            later = overlap_tail @ both
        else:
            late = integral(period - e)
            later = (whole - late) @ up + (late - integral(period - e - loop.overlap)) @ both
        phase[k] = state[-1]
        state = transition @ state + later
    return error, phase


def charge(up, dn, on_up, on_dn, overlap, offset):
    """A pump's charge in one cycle. A measured offset replaces the overlap's mismatch charge."""
    if offset is None:
        return up * on_up - dn * on_dn
    return offset + up * (on_up - overlap) - dn * (on_dn - overlap)


def phase_step_response(loop, step_s=300e-12, n_cycles=600, settle_cycles=20):
    """Times after the step and the detector error there, for a reference edge
    delayed by step_s after settle_cycles of lock in integer mode."""
    error, _ = simulate(loop, n_cycles=n_cycles + settle_cycles,
                        step_s=step_s, step_cycle=settle_cycles)
    time = np.arange(n_cycles) / loop.f_ref
    return time, error[settle_cycles:]


def driven_response(loop, y, frac, divider_start, step_s, frequency_error=0.0):
    """Corrected detector error (s) at each reference edge and the oscillator's mean
    frequency deviation (Hz) from there to the next edge, for a loop released from rest at
    the first edge with the reference step_s late. The divider runs at n + y[k] in the
    cycle that ends at edge k, from divider_start (VCO cycles) before the first, so a
    transistor run's own sequence and phase can drive it. The corrected error is the raw
    error less the divider's own phase."""
    y = np.append(np.asarray(y, dtype=float), 0.0)
    error, phase = simulate(loop, y=y, frac=frac, step_s=step_s, frequency_error=frequency_error,
                            released=True, divider_start=divider_start, pulses=True)
    own = divider_start + np.cumsum(y - frac / 127)
    corrected = error - own / (loop.n * loop.f_ref)
    return corrected[:-1], np.diff(phase) * loop.f_ref


def response_error_pct(time_model, error_model, time_measured, error_measured, step_s):
    time_measured = np.asarray(time_measured, dtype=float)
    error_measured = np.asarray(error_measured, dtype=float)
    if len(time_measured) < 2 or step_s == 0:
        raise ValueError("no measured response to compare")
    if time_measured[-1] > time_model[-1] or time_measured[0] < time_model[0]:
        raise ValueError("measured response runs past the model's")
    model_at = np.interp(time_measured, time_model, error_model)
    return 100 * float(np.max(np.abs(model_at - error_measured))) / abs(step_s)


# fractional spur

def tone_spectrum(phase_rad, f_sample):
    """Single-sideband level (dBc) of each tone in a sampled output phase (rad)."""
    x = np.asarray(phase_rad, dtype=float)
    if len(x) < 64 or not np.all(np.isfinite(x)):
        raise ValueError("phase record too short or not finite")
    x = x - np.mean(x)
    n = len(x)
    k = np.arange(n)
    window = (0.35875 - 0.48829 * np.cos(2 * np.pi * k / n)
              + 0.14128 * np.cos(4 * np.pi * k / n) - 0.01168 * np.cos(6 * np.pi * k / n))
    spectrum = np.fft.rfft(x * window)
    amplitude = 2 * np.abs(spectrum) / np.sum(window)
    freq = np.fft.rfftfreq(n, 1 / f_sample)
    with np.errstate(divide="ignore"):
        level = 20 * np.log10(amplitude / 2)
    return freq, level


def worst_tone_dbc(phase_rad, f_sample, skip_bins=8):
    # the window's main lobe around DC holds the settling drift, not a tone
    freq, level = tone_spectrum(phase_rad, f_sample)
    k = skip_bins + int(np.argmax(level[skip_bins:]))
    return float(level[k]), float(freq[k])


def fractional_spur(loop, frac, modulator, settle_cycles=3000, record_cycles=127 * 64):
    y = np.asarray(modulator(frac, settle_cycles + record_cycles), dtype=float)
    if len(y) != settle_cycles + record_cycles:
        raise ValueError("modulator returned a short sequence")
    fractional = replace(loop, n=math.floor(loop.n) + frac / 127)
    _, phase = simulate(fractional, y=y, frac=frac)
    return worst_tone_dbc(2 * math.pi * phase[settle_cycles:], loop.f_ref)


def pick_worst(values, key, lowest=True):
    values = list(values)
    if not values:
        raise ValueError("nothing to pick from")
    return (min if lowest else max)(values, key=key)
