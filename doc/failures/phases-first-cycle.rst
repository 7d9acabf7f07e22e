Slow first cycle in the band probes
===================================

What failed
-----------

On the resized ring of commit 2b92a1f, the nominal run of the phases bench
(``signoff sim ... phases --samples 0``, tt_27C_1v80) stopped with "error: the
frequency of band 12 does not rise with vint". The band probe read band 12 at
vdda/2 as 805.9 MHz, and the first vint probe, 37 mV lower, read 809.1 MHz.

Cause
-----

The band probes read the first cycle after the start and the vint probes the
second, and the secant took its first point from the band probe. The resized
ring runs its first cycle 1.8 % slow. A 12 ns run of band 12 at 25 ps steps
read 805.9 MHz in the first cycle and 820.1 to 820.6 MHz in the second to
ninth at vdda/2, with the same pattern at 0.8 V and 1.0 V. The earlier ring's
first cycle was 0.2 % slow, which the band choice could ignore.

Fix
---

Every probe now reads the second cycle, which was within 0.05 % of the steady
period at all three voltages. A band probe is one period longer than before.
