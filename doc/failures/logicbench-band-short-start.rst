Band-short case started from a discharged C_I
==============================================

What failed
-----------

After a preset start stopped presetting C_I, the band-short case of the logic
bench read 1 in the CI run of 196d988, but the ring ran at 618.9 MHz against
the 700 MHz target over the second half of the case. The case passed because
the loop never came near lock, not because the logic rejected a short band.

Cause
-----

Every case starts from power-up, and the filter model starts with C_I
discharged. A preset start leaves C_I where it is, so vint began at 0 V and the
integral pump alone had to carry it to the rail within the case's 24 lock
windows.

Fix
---

The case sets C_I to V_mid itself before the preset start, where a cold start
leaves it after the search and calibration. vint then reached the rail (1.796 V)
and, with the old lock detector, locked rose, which showed the miss that the
phase probe now closes in integer mode.
