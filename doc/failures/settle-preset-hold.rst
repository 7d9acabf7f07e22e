Settling run released from V_mid
================================

What failed
-----------

The settling run gave C_I the lock voltage of the target (0.965 V in band 11 at tt_27C_1v80) as its
initial condition, but the loop was released with vint at 0.899 V, so the oscillator started about
11 MHz below the target instead of at it.

Cause
-----

In preset mode the sequencer holds pre_mid for its 32-cycle preset hold before it raises loop_en. The
preset switch and the ladder pull C_I to the middle tap with a time constant of about 52 ns at tt (a run
of the filter and bias alone from vint = 1.1 V with pre_mid high left 1.1 % of the offset after 160 ns
and none after 320 ns). No start voltage can therefore put C_I at the lock voltage at the release.

Fix
---

A preset start no longer presets the filter. The sequencer keeps pre_mid low through the hold of a
preset start, so C_I keeps the voltage that it had and a loop re-closed from stored codes starts at its
old lock voltage. The cold start still presets C_I to V_mid for the search and the calibration. The
settling and loop benches give C_I the lock voltage of the target as its initial condition and print
vint at the release beside it.
