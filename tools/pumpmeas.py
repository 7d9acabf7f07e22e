import math

import numpy as np


class InputError(Exception):
    pass


def mismatch_pct(up, down):
    """Worst |I_up - I_dn| over the sweep, in percent of their mean at that point."""
    up = np.abs(np.asarray(up, dtype=float))
    down = np.abs(np.asarray(down, dtype=float))
    if up.shape != down.shape or up.size == 0:
        raise InputError("up and down sweeps differ in length or are empty")
    mean = (up + down) / 2
    if np.any(mean <= 0) or not np.all(np.isfinite(mean)):
        raise InputError("pump current is zero or not finite")
    return float(np.max(np.abs(up - down) / mean) * 100)


def first_harmonic(time, value, frequency, cycles):
    """Complex amplitude (peak) of the component at frequency over the last whole cycles of a trace."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    period = 1 / frequency
    end = time[-1]
    start = end - cycles * period
    if cycles < 1 or start < time[0]:
        raise InputError(f"trace covers {(end - time[0]) / period:.1f} cycles, {cycles} needed")
    if np.any(np.diff(time) <= 0):
        raise InputError("time does not increase")

    points = 64 * cycles
    grid = start + (np.arange(points) + 0.5) * (cycles * period / points)
    sampled = np.interp(grid, time, value)

    # a slow settling tail would leak into the first bin
    slope, offset = np.polyfit(grid - start, sampled, 1)
    sampled = sampled - (offset + slope * (grid - start))

    return complex(2 * np.mean(sampled * np.exp(-2j * math.pi * frequency * grid)))


def spur_dbc(kp_hz_per_v, vprop_harmonic, ki_hz_per_v, vint_harmonic, f_ref):
    """Reference sideband of narrow-band FM from the ripple on both control ports."""
    deviation = abs(kp_hz_per_v * vprop_harmonic + ki_hz_per_v * vint_harmonic)
    if deviation <= 0:
        raise InputError("no ripple at the reference frequency")
    return 20 * math.log10(deviation / (2 * f_ref))


def static_offset(ref_edges, div_edges, period, spread=50e-12):
    """Mean delay of each div edge behind the nearest ref edge (negative where div leads)."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    div_edges = np.asarray(div_edges, dtype=float)
    if ref_edges.size < 2 or div_edges.size < 2:
        raise InputError("fewer than two edges on ref or div")
    delays = []
    for edge in div_edges:
        nearest = ref_edges[np.argmin(np.abs(ref_edges - edge))]
        delay = edge - nearest
        if abs(delay) > period / 2:
            continue
        delays.append(delay)
    if len(delays) < div_edges.size - 1 or abs(div_edges.size - ref_edges.size) > 1:
        raise InputError("div edges do not pair with ref edges, the loop is not locked")
    if np.ptp(delays) > spread:
        raise InputError(f"div wanders by {np.ptp(delays) * 1e12:.1f} ps against ref, the loop is not locked")
    return float(np.mean(delays))


def phase_errors(ref_edges, div_edges, start, end, period):
    """Delay of the nearest div edge behind each ref edge from start to end (positive where div lags)."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    div_edges = np.asarray(div_edges, dtype=float)
    chosen = ref_edges[(ref_edges >= start) & (ref_edges < end)]
    if chosen.size == 0 or div_edges.size == 0:
        raise InputError("no ref or div edges in the window")
    errors = np.array([div_edges[np.argmin(np.abs(div_edges - edge))] - edge for edge in chosen])
    if np.any(np.abs(errors) >= period / 2):
        raise InputError("a div edge lies half a period or more from its ref edge")
    return errors


def charge_ratio(charge_step, charge_still, current, errors_step, errors_still):
    """Charge that a run with a phase step delivers over the same run without it, against the linear
    figure, current times the added phase error."""
    added = float(np.sum(errors_step) - np.sum(errors_still))
    if not current > 0 or not math.isfinite(current):
        raise InputError(f"pump current {current!r} is not positive")
    if abs(added) * current <= 0:
        raise InputError("the step adds no phase error")
    return (charge_step - charge_still) / (current * added)
