from fractions import Fraction
from functools import lru_cache

import numpy as np

BITS = 7
WIDTH = 1 << BITS
MODULUS = WIDTH - 1
Y_MIN = -3
Y_MAX = 4

# every stage wraps at 127, so the sequence repeats after 127^3 cycles for every F
LONG_RUN = MODULUS ** 3
# the reset state is never revisited, and y is periodic from cycle 3 on
SETTLE = 16

# spectrum check: Hann segments of 2^15 cycles, lines judged from f_ref/10^4 (10 kHz) up
SEGMENT = 1 << 15
LOWEST_LINE = 1e-4
# variance of the last stage's residue, uniform on 0 to 127
RESIDUE_VARIANCE = (WIDTH * WIDTH - 1) / 12


def _check_frac(frac):
    if isinstance(frac, bool) or int(frac) != frac or not 0 <= frac < MODULUS:
        raise ValueError(f"fractional word must be an integer 0 to {MODULUS - 1}, got {frac!r}")
    return int(frac)


def _stage(added):
    """Carries and residues of one accumulator that adds its own carry back.

    s + c after cycle n is the running sum of the input mod 127, held as 1 to
    127 once the sum is above 0, so the carries follow from the running sum.
    """
    total = np.cumsum(added)
    wraps = np.where(total > 0, (total - 1) // MODULUS, 0)
    carry = np.diff(wraps, prepend=0)
    residue = total - MODULUS * wraps - carry
    return carry, residue


def sequence(frac, n_cycles, frac_en=True):
    """Return y[0:n_cycles] as an int64 NumPy array.

    All registers start at 0 and y[0] is the output of the first clock.
    Every stage adds its own carry of the cycle before, and stages two and
    three add the residue that the stage before them made in the same cycle,
    so a pipelined implementation gives this sequence delayed by its latency.
    """
    frac = _check_frac(frac)
    n_cycles = int(n_cycles)
    if n_cycles < 0:
        raise ValueError("n_cycles must not be negative")
    if not frac_en or frac == 0 or n_cycles == 0:
        return np.zeros(n_cycles, dtype=np.int64)

    cycle = np.arange(n_cycles, dtype=np.int64)

    c1, s1 = _stage(np.full(n_cycles, frac, dtype=np.int64))
    c2, s2 = _stage(s1)
    c3, _ = _stage(s2)

    c2_1 = np.concatenate(([0], c2[:-1]))
    c3_1 = np.concatenate(([0], c3[:-1]))
    c3_2 = np.concatenate(([0, 0], c3[:-2]))[:n_cycles]
    return c1 + c2 - c2_1 + c3 - 2 * c3_1 + c3_2


def hkmash(frac, n_cycles, frac_en=True):
    """Return the ratio offsets y[0:n_cycles] as a list of int."""
    return sequence(frac, n_cycles, frac_en).tolist()


def divider_phase(y, frac, frac_en=True):
    """Divider phase in VCO periods, m[k] = sum over j < k of (y[j] - F/127).

    The result has len(y) + 1 entries, and m[0] = 0.
    """
    frac = _check_frac(frac) if frac_en else 0
    y = np.asarray(y, dtype=np.int64)
    scaled = np.concatenate(([0], np.cumsum(MODULUS * y - frac)))
    return scaled / MODULUS


def probe_edges(frac, n_cycles, frac_en=True):
    """Return a bool array, True where the divider phase after cycle n lies within a quarter VCO period of its mean.

    The phase after cycle n is m[n + 1] of divider_phase, whose long-run mean is -F/127^2 of a period.
    """
    frac = _check_frac(frac) if frac_en else 0
    scaled = np.cumsum(MODULUS * sequence(frac, n_cycles, bool(frac_en)) - frac)
    return 4 * np.abs(MODULUS * scaled + frac) <= MODULUS * MODULUS


def _scaled_phase(frac, n_cycles, frac_en):
    y = sequence(frac, n_cycles, frac_en)
    effective = frac if frac_en else 0
    return np.concatenate(([0], np.cumsum(MODULUS * y - effective)))


@lru_cache(maxsize=None)
def phase_mean_exact(frac, frac_en=True):
    """Long-run mean of m as a Fraction of a VCO period, over LONG_RUN cycles."""
    frac = _check_frac(frac)
    scaled = _scaled_phase(frac, SETTLE + LONG_RUN, frac_en)
    return Fraction(int(scaled[SETTLE:SETTLE + LONG_RUN].sum()), MODULUS * LONG_RUN)


def phase_mean(frac, frac_en=True):
    """Long-run mean of m in VCO periods."""
    return float(phase_mean_exact(frac, bool(frac_en)))


def period(frac, frac_en=True):
    """Length of the repeating part of y, in cycles."""
    frac = _check_frac(frac)
    y = sequence(frac, SETTLE + 2 * LONG_RUN, frac_en)
    steady = y[SETTLE:SETTLE + LONG_RUN]
    candidates = [MODULUS ** power for power in range(4)]
    for length in candidates:
        if np.array_equal(steady, y[SETTLE + length:SETTLE + length + LONG_RUN]):
            return length
    raise RuntimeError(f"no period of y divides {LONG_RUN} for F = {frac}")


def line_excess_db(y, frac):
    """Height in dB of the highest line of y's spectrum above the third-order floor.

    The floor is that of (128 - z^-1) y = F - (1 - z^-1)^3 e with e white and
    uniform on 0 to 127. y is cut into Hann segments of SEGMENT cycles, whose
    power spectra are averaged, and lines from LOWEST_LINE of the clock up to
    half of it are compared with the floor through the same window.
    """
    y = np.asarray(y, dtype=float)
    if y.ndim != 1 or y.size < SEGMENT:
        raise ValueError(f"need at least {SEGMENT} cycles of y")
    if not np.all(np.isfinite(y)):
        raise ValueError("y holds a non-finite value")
    frac = _check_frac(frac)

    window = np.hanning(SEGMENT + 1)[:SEGMENT]
    segments = (y[:y.size // SEGMENT * SEGMENT] - frac / MODULUS).reshape(-1, SEGMENT)
    power = (np.abs(np.fft.rfft(segments * window, axis=1)) ** 2).mean(axis=0)

    frequency = np.arange(SEGMENT // 2 + 1) / SEGMENT
    delay = np.exp(-2j * np.pi * frequency)
    floor = (window ** 2).sum() * RESIDUE_VARIANCE * np.abs((1 - delay) ** 3) ** 2 / np.abs(WIDTH - delay) ** 2
    judged = frequency >= LOWEST_LINE
    return float(10 * np.log10((power[judged] / floor[judged]).max()))
