Settling run with the fractional probe
======================================

The settling run at tt (``signoff sim signoff/gonlane.toml settle --corner tt_27C_1v80``, commit b716fb9) stopped
after its 4.4-minute settling simulation with "divider ratios do not follow the modulator model (10 mismatches at the
best join)".

Cause: since the lock detector probes in fractional mode, every lock window before lock moves one ratio by +1 or -1
and returns it two cycles later. The measurement joined the measured ratios to the model and allowed three
mismatches in the whole run, as it had when nothing but the modulator set D in fractional mode.

Fix: tools/loopmeas.py join_misses leaves out each move whose next difference from the model, at most eight cycles
later, is the opposite step, so any other difference still counts. The modulator phase that the measurement
subtracts is built from the measured ratios, so the probe's moves are taken out of the detector error with the
modulator's. The lock detector also skips the probe in its priming window, whose count is never judged, so the
first 64 divider cycles after the release, where the ten-cycle runs are read, carry the modulator's ratios alone.
