import math
from dataclasses import dataclass

import numpy as np

from model.loop import _expm
from tools.spice import SimulationError

STEPS_PER_CYCLE = 64
TABLE_STEP = 0.5e-3


@dataclass(frozen=True)
class Release:
    vint: float        # V on C_I when the loop is released (V_mid)
    vprop: float       # V, vprop less the R_P reference at release
    phase: float       # first divider edge after the release, in reference periods


@dataclass
class Acquisition:
    lock_s: float | None
    time: np.ndarray
    vint: np.ndarray
    freq: np.ndarray
    counts: list


def _filter_step(loop, dt):
    """Zero-order-hold step of (v_cp, v_prop) for a proportional current held over dt."""
    w_p = 1 / (loop.rp * loop.cp)
    w_3 = 1 / (loop.r3 * loop.c3)
    augmented = np.zeros((3, 3))
    augmented[0, 0] = -w_p
    augmented[1, 0] = w_3
    augmented[1, 1] = -w_3
    augmented[0, 2] = 1 / loop.cp
    step = _expm(augmented * dt)
    return step[:2, :2], step[:2, 2]


def _tables(curve, vref):
    count = int(np.ceil((curve.vint[-1] - curve.vint[0]) / TABLE_STEP)) + 1
    grid = np.linspace(curve.vint[0], curve.vint[-1], count)
    freq = np.array([curve.frequency(v) for v in grid])
    kp = np.interp(grid, curve.kp_vint, curve.kp)
    return grid, freq + kp * (vref - curve.vprop_0), kp


def acquire(loop, curve, vref, n_int, y, release, window=64, lock_windows=4, limit_s=20e-6):
    """Release the loop with C_I at release.vint and follow it, reference edge by edge,
    through the tri-state detector until the lock detector has counted lock_windows
    windows of exactly window divider edges in a row after its priming window.

    The VCO runs on the band's measured curve, f(vint) + K_P(vint) (vprop - vref), the
    pumps at their UP and DN currents into C_I and the fitted proportional filter, and
    the divider at n_int + y[k]. Returns the lock time after the release (None if the
    detector has not locked within limit_s), and the traces at every reference edge.
    """
    period = 1 / loop.f_ref
    dt = period / STEPS_PER_CYCLE
    phi, gamma = _filter_step(loop, dt)
    grid, table_f, table_kp = _tables(curve, vref)
    v_low, v_high = grid[0], grid[-1]
    inverse = (len(grid) - 1) / (v_high - v_low)
    last = len(grid) - 2

    vint = release.vint
    v_cp = v_prop = release.vprop
    if not v_low <= vint <= v_high:
        raise SimulationError(f"band {curve.band}: release vint {vint:.3f} V is off the measured curve")

    # the first divider edge lands release.phase periods after the release
    f_start = np.interp(vint, grid, table_f) + np.interp(vint, grid, table_kp) * v_prop
    ratio = n_int + y[0]
    accumulated = ratio - release.phase * period * f_start
    divider_index = 0

    up = dn = False
    clear_at = math.inf
    next_ref = period
    edges = []
    boundaries = [(window * j - 2.5) * period for j in range(1, int(limit_s / (window * period)) + 2)]
    counts = []
    streak = 0
    counted = 0
    trace_t, trace_v, trace_f = [], [], []
    steps = int(limit_s / dt)
    for step in range(steps):
        t0 = step * dt
        t1 = t0 + dt
        position = (vint - v_low) * inverse
        k = min(max(int(position), 0), last)
        fraction = position - k
        f = (table_f[k] + fraction * (table_f[k + 1] - table_f[k])
             + (table_kp[k] + fraction * (table_kp[k + 1] - table_kp[k])) * v_prop)
        if f <= 0:
            raise SimulationError(f"band {curve.band}: the VCO stops at {t0 * 1e6:.3f} us")

        # events in this step, in time order
        events = []
        if next_ref < t1:
            events.append((next_ref, "ref"))
        if accumulated + f * dt >= ratio:
            events.append((t0 + (ratio - accumulated) / f, "div"))
        if clear_at < t1:
            events.append((clear_at, "clear"))
        on_up = on_dn = 0.0
        now = t0
        for when, kind in sorted(events):
            if up:
                on_up += when - now
            if dn:
                on_dn += when - now
            now = when
            if kind == "ref":
                trace_t.append(when)
                trace_v.append(vint)
                trace_f.append(f)
                next_ref += period
                if clear_at == math.inf:
                    up = True
            elif kind == "div":
                edges.append(when)
                if clear_at == math.inf:
                    dn = True
            else:
                up = dn = False
                clear_at = math.inf
            if up and dn and clear_at == math.inf:
                clear_at = when + loop.overlap
        if up:
            on_up += t1 - now
        if dn:
            on_dn += t1 - now

        # divider
        accumulated += f * dt
        if accumulated >= ratio:
            accumulated -= ratio
            divider_index += 1
            if divider_index >= len(y):
                raise SimulationError("the modulator sequence is shorter than the run")
            ratio = n_int + y[divider_index]

        # pumps into C_I and the proportional filter
        vint += (loop.ii_up * on_up - loop.ii_dn * on_dn) / loop.ci
        current = (loop.ip_up * on_up - loop.ip_dn * on_dn) / dt
        v_cp, v_prop = (phi[0, 0] * v_cp + gamma[0] * current,
                        phi[1, 0] * v_cp + phi[1, 1] * v_prop + gamma[1] * current)
        if not v_low <= vint <= v_high:
            raise SimulationError(f"band {curve.band}: vint leaves the measured curve "
                                  f"({vint:.3f} V at {t1 * 1e6:.3f} us)")

        # lock detector windows
        while counted < len(boundaries) and boundaries[counted] <= t1:
            boundary = boundaries[counted]
            total = sum(1 for edge in edges if edge <= boundary)
            previous = counts[-1][1] if counts else sum(1 for edge in edges if edge <= -2.5 * period)
            counts.append((total - previous, total))
            counted += 1
            if counted > 1 and total - previous == window:
                streak += 1
            elif counted > 1:
                streak = 0
            if streak == lock_windows:
                lock = (window * counted - 0.5) * period
                return Acquisition(lock, np.array(trace_t), np.array(trace_v), np.array(trace_f),
                                   [c for c, _ in counts])
    return Acquisition(None, np.array(trace_t), np.array(trace_v), np.array(trace_f),
                       [c for c, _ in counts])
