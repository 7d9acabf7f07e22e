Phase spacing under mismatch
============================

What failed
-----------

Row phase_spacing allows 6 ps. In the 20-sample run of the phases bench on the
schematic (``signoff sim signoff/gonlane.toml phases --corner tt_27C_1v80
--samples 20``), every sample missed it. On ring8 of commit 2b92a1f the worst
errors were 26.9 to 79.0 ps (sample 13, spacing 6), and on the ring before it
29.6 to 81.7 ps (sample 1, spacing 5). The nominal errors were 1.24 ps and
0.01 ps. The same deck on the extracted ring of commit 19303ce, in a trial
configuration outside the repository, gave 32.2 to 109.1 ps.

Cause
-----

The phase buffers carry almost all of it. Samples were run again at their
operating points with the ring nodes saved. The zero crossings of
r(k) - r(k+4) were spaced within 2.0 ps of T/8 in sample 13 of the resized
ring, and within 3.2 ps and 9.2 ps in samples 1 and 17 of the earlier one. The
delay from those crossings to the phase outputs varied from buffer to buffer
by 80, 82 and 72 ps.

The first inverter of phase_buf switches on one ring node, which swings from
about 0.46 V to 1.63 V at about 2 V/ns, with the kit's smallest devices
(W = 1 um and 0.5 um at L = 0.15 um). Their threshold mismatch shifts the
switching time by several picoseconds for each 10 mV. The spread is 21 to
36 ps sigma a spacing, against the 0.7 ps a buffer of design review row R10.

Fix
---

Not made here, since the buffers belong to the ring. Sigma falls with the
square root of the gate area, so the cut of 15 to 30 times that the row needs
would take 200 to 900 times the area of the first inverter. A first stage that compares r(k) with r(k+4), whose crossings
are already within a few picoseconds, removes the threshold from the timing.
Sample 17 of the earlier ring also shows that the stage mismatch must stay in
check, since its ring crossings alone reached 9.2 ps. The bench and the spread
script serve unchanged for the next design.
