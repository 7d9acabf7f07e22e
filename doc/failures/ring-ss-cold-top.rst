Ring top at slow and cold
=========================

What failed
-----------

At the crossing ss, -40 C, 1.71 V (res and cap high), outside the sign-off
corners, band 15 reached only 690.9 MHz at vint = vdda - 0.4 V and 773.4 MHz
with both controls at the rail (ring bench, quick case, schematic). The ring
cannot reach 800 MHz there, so range_high would fail at that crossing.

Cause
-----

The tail devices run at small overdrive. M7 has its gate on vdda, and M8 and
M9 see at most vdda - 0.4 V. At -40 C the threshold of the slow NMOS rises by
about 0.1 V, which takes more current than the higher mobility gives back, so
the ring runs slower cold than at ss_125C_1v71 (934.7 MHz at the same point).

Fix
---

Not mended. The load of the stage, with its cross-coupled pair now at 7/8 of
the diode (failure note "Ring bottom at fast and hot"), brings band 15 to
797.5 MHz at vint = vdda - 0.4 V and 897.2 MHz with both controls at the rail
at this crossing, still 0.3 % short of 800 MHz. A wider or shorter tail, or a
fixed part of the tail biased from the bias block rather than from vdda, is
left to the recentring of the ring for its extracted layout.
