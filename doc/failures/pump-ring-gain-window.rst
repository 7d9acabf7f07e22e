Pump bench ring gain at a cold slow corner
==========================================

What failed
-----------

At ss with -40 C and 1.71 V (``signoff sim signoff/gonlane.toml pump --corner
ss_125C_1v71 --at temp=-40``) the pump bench stopped before its first pump
simulation. The ring measurement for K_I and K_P found 5 cycles of band 8 in a
window that needs 6.

Cause
-----

The bench sized the ring's time windows for at least 350 MHz in band 8. At that
crossing band 8 runs near 220 MHz, so the windows held too few cycles.

Fix
---

The bench now halves its lower frequency bound and repeats the ring
measurement, up to twice, when the ring reports too few cycles, as the ring
bench does for its band sweep. The pump circuits were not changed.
