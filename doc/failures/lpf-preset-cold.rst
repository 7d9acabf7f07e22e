Preset gate dead zone at ss and -40 C
=====================================

What failed
-----------

At ss, -40 C and 1.71 V, a crossed corner outside the sign-off set, C_I stopped
near 1.0 V at the end of the 320 ns hold: 17.7 % above V_mid when it came down from
vdda, and 17.7 % below the 0.7 vdda preset when it came up from vss (lpf bench,
scratch configuration with crossed corners, schematic). Every other preset and
every sign-off corner settled within 0.4 %.

Cause
-----

Near mid-supply the NMOS and PMOS of each transmission gate both saw about 0.86
V of gate drive, with their sources raised and their bodies at the rails. At -40
C in the slow corner their thresholds with body effect were close to that, so
neither conducted well near 1.0 V. Coming up to the 0.7 vdda preset, the PMOS
had its source on tap_hi and 0.5 V of reverse body bias, and a rerun with the
nodes saved showed it charging C_I by only about 0.5 mV/ns. Coming down to
V_mid, the PMOS was off below about 1.0 V and the 20 um NMOS, in weak inversion
with its source on tap_mid, carried C_I alone.

Fix
---

The PMOS of the middle and high gates sits in its own n-well tied to its tap, so
it has no body effect at the end of the hold, and the middle gate is doubled to
40/0.5 NMOS and 80/0.5 PMOS. The taps rest at vdda with every preset low, so the
wells are then at vdda and the off leakage stays low. On a scratch copy of the
filter in plain ngspice, widening alone needed 80/640 gates for 0.39 % at
ss_n40C_1v71. The lpf bench at commit 0ecf7c5 (``signoff sim`` with the crossed-corner
configuration, ``--out build/signoff/lpfcold-ss_n40C_1v71``) now gives 0.46 % at
ss_n40C_1v71 for the high preset from vss and 0.44 % for V_mid from vdda, with a
release step of 0.90 mV. The sign-off corners give 0.19 to 0.31 % and the other
crossed corners 0.15 to 0.40 %, with release steps under 1.7 mV and under 0.25
nA of leakage into C_I at every corner, 0.22 nA at ff_125C_1v71.
