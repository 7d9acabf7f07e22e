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

The recentring for the drawn ring took this crossing as its slow end. In
sizing decks with 15 fF on every ring node, 2 fF on every band switch node
and 10 fF on every phase line (band 15 at vint = vdda - 0.4 V, ss, -40 C,
1.71 V), moving the PMOS loads to the low-threshold kind raised band 15 from
470 to 657 MHz, the input pair from 470 to 557 MHz, and every core device
together to 817 MHz. The ratio of the ff_n40C_1v89 top at the rails to this
figure fell from 2.90 to 2.15. The smaller swing of the low-threshold loads
and the lower input threshold give the tail devices more headroom, which is
inferred from these figures (the tail node was not probed). The core was then
widened for the extracted wiring. The ring of 2b92a1f reached 855.0 MHz at
this crossing, and 914.5 MHz with both controls on the supply (quick case,
schematic with the estimates of the extraction of 022c04b).

The wiring of the ring drawn at those sizes was larger, and the stage of
91a7a66 gets its speed from wide diodes with a small swing. On the estimates
of the extraction of 19303ce it reached only 732.9 MHz here, and 780.9 MHz
with both controls on the supply, against 829.3 MHz at ss_125C_1v71. The
extraction of the ring drawn at 91a7a66 (26e7e8b) separates each ring node's
coupling to its own switch nodes, which the earlier estimates had put to
vss. On those estimates the ring reaches 838.0 MHz here and 891.9 MHz with
both controls on the supply (quick case, schematic), so this crossing is met
with 4.7 % of margin.
