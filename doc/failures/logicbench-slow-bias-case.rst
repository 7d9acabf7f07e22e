Slow-bias case passed a sequencer that did not wait
===================================================

What failed
-----------

The first slow-bias case compared only the band and the I_P code that a search
at 700 MHz chose, with the bias start-up stretched to 2 us, against those of the
nominal search. On a scratch copy of the logic whose bias wait was cut from 256
to 16 reference cycles, it still passed (band 11, code 3, models of a
tt_27C_1v80 run).

Cause
-----

The bias reaches the ring only through the reference of R_P, which sets vprop.
Early in the start-up, the first window (band 8) is far from 700 MHz either
way, and by the second window the reference is within about 15 % of its final
value, so every decision of the binary search came out as in the settled case.
The counts themselves were up to 17 counts off.

Fix
---

The case also holds every count that the search makes to its settled value
within one count (slow_bias_error_max). The same scratch copy now fails the case
with 17.5 counts, and the committed logic passes it.
