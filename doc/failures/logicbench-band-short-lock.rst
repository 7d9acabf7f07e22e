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
phase error. Here vprop stood 60 mV above rest, and the divider edge sat 2.2 ns
behind the reference edge (short_lag_ns, measured later with this lock
detector). The divider then delivers exactly 64 edges in every window, and the
lock detector has nothing to reject. A band short by more than the proportional path
can reach slips instead. With the band 1 % short even with the pump always UP,
the mean frequency was 678.8 MHz (3.0 % short) and locked never rose.

Fix
---

The lock detector now probes the phase in integer mode. At the start of every
window until locked rises, it moves two divider edges one VCO period early (D =
N - 1, then N + 1), or late in the next window, and samples clk_ref on a moved
edge. An early probe must find clk_ref low and a late one high, so a standing
lag of more than one VCO period in either direction never locks. In the logic
bench at tt_27C_1v80 on a clean copy of 00dd48a, with C_I preset to V_mid by the
case itself, the same band 1 % short gave a mean lag of 2.07 ns and locked never
rose in 24 windows. The old detector, run in the same testbench with the models
of an earlier run of the bench, had locked after 1278 reference cycles with a
lag of 2.20 ns. A band 0.3 % short (lag 1.50 ns) was also rejected. The healthy
700 MHz loop locked after 380 cycles with a mean lag of 5 ps, one window later
than the old detector with the earlier models (316 cycles).

The probe is not applied in fractional mode, where the modulator moves the
divider edges by up to 3.3 ns. There the band 1 % short of 7 + 37/127 times the
reference still locked, after 1470 cycles, and case_band_short_frac stays in the
bench as a listed miss. A catch for that mode must place the probe against the
modulator's own phase, or read vint or the detector's pulse width directly.
