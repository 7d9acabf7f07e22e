from model import sequence
from tools.spice import SimulationError


class SearchFailed(SimulationError):
    """No band tried lies within the search's window of the target, where the logic raises cal_fail."""


def accepted(value, target, window):
    """Whether the search may end on a band of this value: within 1/window of the target."""
    return abs(value - target) * window <= target


def search(measure, target, counts=None):
    """The band that the logic's search leaves for target, whether it accepts it, and the value measured
    at each band tried.

    measure(band) gives the band's frequency or monitor count with C_I at V_mid and the pumps off, and
    target is in the same unit. The search is binary from the top bit of the band code, a band with a
    value at or below the target keeping its bit. Band 0 is never a trial, so it is measured last when
    every trial was too fast. The band left is the one tried nearest the target, the earlier on a tie.
    """
    counts = counts or sequence.counts()
    bits = sequence.SEARCH_STEPS
    values = {}
    best, best_error = None, None

    def slow(band):
        nonlocal best, best_error
        values[band] = measure(band)
        error = abs(values[band] - target)
        if best_error is None or error < best_error:
            best, best_error = band, error
        return values[band] <= target

    found = 0
    for bit in reversed(range(bits)):
        trial = found | (1 << bit)
        if slow(trial):
            found = trial
    if found == 0:
        slow(0)
    return best, accepted(values[best], target, counts["band_window"]), values


def search_or_fail(measure, target, counts=None):
    """search, raising SearchFailed where the logic would raise cal_fail."""
    band, fits, values = search(measure, target, counts)
    if not fits:
        window = (counts or sequence.counts())["band_window"]
        raise SearchFailed(f"no band tried lies within 1/{window} of {target:.6g} (cal_fail): "
                           + ", ".join(f"band {code} {value:.6g}" for code, value in sorted(values.items())))
    return band, values
