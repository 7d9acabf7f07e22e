import numpy as np


def edges(time, wave, level, rising=True, rearm=None):
    """Interpolated times at which wave crosses level.

    With rearm, a crossing counts only after the wave has gone back past rearm (below it for
    rising edges, above it for falling ones) since the last counted crossing, so that ripple
    on a slow edge is not counted twice.
    """
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.shape != wave.shape or time.ndim != 1:
        raise ValueError("time and wave must be vectors of one length")
    if not rising:
        wave = -wave
        level = -level
        rearm = None if rearm is None else -rearm
    if rearm is not None and rearm > level:
        raise ValueError("rearm lies on the far side of level")

    index = np.flatnonzero((wave[:-1] < level) & (wave[1:] >= level))
    if rearm is not None and index.size:
        armed = np.cumsum(wave < rearm)
        kept = []
        seen = 0
        for position in index:
            if armed[position] > seen:
                kept.append(position)
                seen = armed[position]
        index = np.array(kept, dtype=int)
    if index.size == 0:
        return np.zeros(0)
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])
