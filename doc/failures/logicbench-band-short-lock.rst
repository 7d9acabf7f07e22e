A band 1 % short is reported locked
===================================

What failed
-----------

In the logic bench (signoff sim logic at tt_27C_1v80 on commit 5186cab, models
fitted to the schematics), the 700 MHz target was preset into the band that the
search had chosen (band 11, I_P code 3), with that band scaled so that its
frequency with vint at the supply and vprop at rest is 1 % below the target.
vint rose to the rail (1.796 V), and locked rose 12.8 us after release. The
case case_band_short reads 0.

Cause
-----

With vint railed, the loop still has its proportional path. R_P returns to a
reference that sinks and sources continuously, so a standing phase error gives a
standing UP duty, a DC lift of vprop and a frequency offset of K_P I_P R_P times
that duty. At code 3 in band 11, K_P I_P R_P is about 25 MHz (3.6 % of the
target), so a band short by less than that locks as a type-I loop with a static
phase error. Here vprop stood 60 mV above rest, which takes UP for about 37 % of
each reference cycle. The divider then delivers exactly 64 edges in every window, and the lock
detector has nothing to reject. A band short by more than the proportional path
can reach slips instead. With the band 1 % short even with the pump always UP,
the mean frequency was 678.8 MHz (3.0 % short) and locked never rose.

Fix
---

Open. The exact 64-edge window catches slipping loops, not a loop held by a
railed integrator. A check that can see it needs the state of vint or of the
detector itself, for example a window comparator on vint or a count of reference
cycles whose UP or DN pulse outlasts the reset pulse by a set margin. The case
stays in the bench as a listed miss until the logic or the filter has such a
check.
