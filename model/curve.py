import math
from dataclasses import dataclass

import numpy as np

from tools.spice import SimulationError


def pchip_slopes(x, y):
    """Node slopes of the shape-preserving cubic through (x, y) (Fritsch and Carlson)."""
    h = np.diff(x)
    delta = np.diff(y) / h
    slopes = np.zeros(len(x))
    for k in range(1, len(x) - 1):
        if delta[k - 1] * delta[k] > 0:
            w1 = 2 * h[k] + h[k - 1]
            w2 = h[k] + 2 * h[k - 1]
            slopes[k] = (w1 + w2) / (w1 / delta[k - 1] + w2 / delta[k])
    slopes[0] = _end_slope(h[0], h[1], delta[0], delta[1])
    slopes[-1] = _end_slope(h[-1], h[-2], delta[-1], delta[-2])
    return slopes


def _end_slope(h0, h1, d0, d1):
    slope = ((2 * h0 + h1) * d0 - h0 * d1) / (h0 + h1)
    if slope * d0 <= 0:
        return 0.0
    if d0 * d1 <= 0 and abs(slope) > 3 * abs(d0):
        return 3 * d0
    return slope


@dataclass(frozen=True)
class TuningCurve:
    """One band's frequency against vint at vprop = vprop_0, and K_P against vint."""
    band: int
    vint: tuple
    freq: tuple
    vprop_0: float
    kp_vint: tuple
    kp: tuple

    def __post_init__(self):
        vint = np.asarray(self.vint, dtype=float)
        freq = np.asarray(self.freq, dtype=float)
        if len(vint) < 3 or len(vint) != len(freq) or len(self.kp_vint) != len(self.kp) or not self.kp:
            raise SimulationError(f"band {self.band}: tuning curve is short or ragged")
        if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(self.kp))):
            raise SimulationError(f"band {self.band}: tuning curve is not finite")
        if np.any(np.diff(vint) <= 0):
            raise SimulationError(f"band {self.band}: vint points are not in rising order")
        if np.any(np.diff(freq) <= 0):
            raise SimulationError(f"band {self.band}: frequency does not rise with vint")
        if min(self.kp) <= 0:
            raise SimulationError(f"band {self.band}: K_P is not positive")
        object.__setattr__(self, "_slopes", pchip_slopes(vint, freq))

    @property
    def low(self):
        return self.freq[0]

    @property
    def high(self):
        return self.freq[-1]

    def _segment(self, v):
        vint = self.vint
        if not vint[0] - 1e-9 <= v <= vint[-1] + 1e-9:
            raise SimulationError(f"band {self.band}: vint {v:.4f} V is outside the measured "
                                  f"{vint[0]:.3f} to {vint[-1]:.3f} V")
        k = min(max(int(np.searchsorted(vint, v)) - 1, 0), len(vint) - 2)
        return k, vint[k + 1] - vint[k], (v - vint[k]) / (vint[k + 1] - vint[k])

    def frequency(self, v):
        """Frequency (Hz) at vint = v on the shape-preserving cubic through the points."""
        k, h, t = self._segment(v)
        y0, y1 = self.freq[k], self.freq[k + 1]
        d0, d1 = self._slopes[k], self._slopes[k + 1]
        return ((2 * t ** 3 - 3 * t ** 2 + 1) * y0 + (t ** 3 - 2 * t ** 2 + t) * h * d0
                + (-2 * t ** 3 + 3 * t ** 2) * y1 + (t ** 3 - t ** 2) * h * d1)

    def ki(self, v):
        """K_I (Hz/V), the slope of the cubic at v."""
        k, h, t = self._segment(v)
        y0, y1 = self.freq[k], self.freq[k + 1]
        d0, d1 = self._slopes[k], self._slopes[k + 1]
        return ((6 * t ** 2 - 6 * t) * y0 / h + (3 * t ** 2 - 4 * t + 1) * d0
                + (-6 * t ** 2 + 6 * t) * y1 / h + (3 * t ** 2 - 2 * t) * d1)

    def kp_at(self, v):
        """K_P (Hz/V) at v, linear between its measured points and held beyond them."""
        return float(np.interp(v, self.kp_vint, self.kp))

    def lock(self, target, vprop=None):
        """vint where the band runs at target with vprop held at vprop (default vprop_0),
        or None where the measured curve does not reach it."""
        offset = 0.0 if vprop is None else vprop - self.vprop_0
        shifted = lambda v: self.frequency(v) + self.kp_at(v) * offset - target
        lo, hi = self.vint[0], self.vint[-1]
        if shifted(lo) > 0 or shifted(hi) < 0:
            return None
        for _ in range(60):
            mid = 0.5 * (lo + hi)
            if shifted(mid) > 0:
                hi = mid
            else:
                lo = mid
        return 0.5 * (lo + hi)


def placement_error(curve, targets, vprop=None):
    """Largest change (V) of the lock points when every other interior point is left
    out, an upper estimate of the full curve's own placement error. A curve of fewer
    than five points has nothing to leave out and reads zero."""
    keep = [k for k in range(len(curve.vint)) if k % 2 == 0 or k == len(curve.vint) - 1]
    if len(keep) < 3:
        return 0.0
    sparse = TuningCurve(curve.band, tuple(curve.vint[k] for k in keep),
                         tuple(curve.freq[k] for k in keep), curve.vprop_0, curve.kp_vint, curve.kp)
    worst = 0.0
    for target in targets:
        full = curve.lock(target, vprop)
        half = sparse.lock(target, vprop)
        if full is not None and half is not None:
            worst = max(worst, abs(full - half))
    return worst if math.isfinite(worst) else math.inf
