Ring against the drawn ring-node wiring
=======================================

What failed
-----------

The first capacitance extraction of the drawn ring8 (Magic, capacitance only,
layout/ring8.tcl at 908d1f0) gave about 33 fF of wiring on every ring node, of
which 10 fF couples the node to its complement, and 5 to 9 fF on every band
switch node. With those figures as wire estimates, the ring of L = 0.5 um tail
devices and 1.555 to 4.43 um plates covered only 220 to 374 MHz at
tt_27C_1v80 (sizing deck, every band at vint = 0.4 V, vdda/2 and vdda - 0.4 V,
extraction of eb19990), and bit 0 barely moved the frequency. The layout's own
run of its extracted netlist read 231 to 382 MHz at the same corner.

Cause
-----

The wiring is as large as the stage's own devices, and the coupling between
complementary nodes counts twice, since they swing in opposite directions.
A switch node's wiring lands on its ring node whenever its bit is high, so a
band step is the capacitor less that wiring, which for bit 0 (about 5 fF of
plate against 5 fF of wiring) is close to nothing.

Fix
---

Every device of the stage core moved to the kit's low-threshold kinds, which
gave the largest gain at ss and -40 C for the power (see the note "Ring top at
slow and cold"). The core was then widened to about three times its current,
and the plates were sized for binary steps net of each switch node's wiring
(3.45, 4.75, 6.7 and 9.45 um), with switches at about 20 fF a micron. The
design was sized on the extraction of 908d1f0 and checked on that of 022c04b,
whose figures ring8 now carries as its estimates. The drawn ring with the new
devices is larger, so its wiring will come out larger than these estimates.
