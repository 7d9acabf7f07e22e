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

Near mid-supply the NMOS and PMOS of each transmission gate both see about 0.86 V
of gate drive, with their sources raised and their bodies at the rails. At -40 C
in the slow corner their thresholds with body effect are close to that, so neither
conducts well near 1.0 V.

Fix
---

Not fixed yet. Low-threshold gates removed the dead zone but leaked about 1 uA
into C_I at ff, 125 C. Rail-switched dividers with C_I on their taps removed it
too, but moved vint by 3 to 17 mV when the preset was released and moved the
presets by up to 3 % of their share. The sign-off corners are met.
