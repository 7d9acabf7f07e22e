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
design was sized on the extraction of 908d1f0 and checked on that of 022c04b
(sizes of 2b92a1f).

Second extraction
-----------------

The ring drawn with the sizes of 2b92a1f (layout/ring8.tcl at 19303ce) gave
about 55 fF on every ring node, of which 10 fF couples it to its complement,
and 7 to 23 fF on the switch nodes, the largest on bit 3. With those figures
as estimates, band 15 at vint = vdda - 0.4 V read 654 MHz at ss_125C_1v71 in
a sizing deck, short of 800 MHz, against 862.5 MHz on the estimates of
022c04b. A wider core did not help. With M7 at 17 um and the input pair and
loads 15 % wider, the ring drew 12.0 mW at tt and reached only 734 MHz at ss,
while K_I and K_P fell to 0.18 and 0.12 of the frequency per volt, because
the fixed current took the tail's headroom.

The swing was the lever. At the same tail, narrowing the cross-coupled pair
from 6.5 to 4, 2.5 and 1.5 um raised band 15 at ss to 725, 804 and 868 MHz,
and widening the diodes from 13 to 16 and 20 um (cross-coupled pair at 4 um)
raised it to 824 and 944 MHz. A weak cross-coupled pair also narrows the
bands and the bank's reach, though. With the pair at 1.5 um, band 0 at ff
began at 768 MHz and the bands were 12 % wide.

The stage of 91a7a66 has diodes of 20 um and a cross-coupled pair of 5.5 um,
and plates of 4.2, 5.8, 8.2 and 11.5 um with switches of 1.8, 3.3, 6.6 and
13.5 um, so that band 0 at ff starts below 570 MHz again. ring8 carries the
figures of the extraction of 19303ce as its estimates. The larger plates and
diodes will again add wiring when the ring is redrawn.

Third extraction
----------------

The ring drawn at the sizes of 91a7a66 (26e7e8b) gave about 62 fF on every
ring node and 8 to 32 fF on the switch nodes, and listed apart that about
26 fF of a ring node's total couples it to its own four switch nodes, mostly
the fringe between the plates of its own capacitors. The earlier estimates
had put all of that to vss on both nodes. ring8 now draws it between the ring
node and its switch nodes, where it is shorted while a bit is high. On those
estimates the ring is about 12 % faster than the sizes were chosen for (see
the failure note "Phase buffers behind the small ring swing at ff").

The resized stage, its layouts and the differential buffers are held at commit
314f32a and left the product at commit 517ef82. The product keeps the stage of the first loop and its
layout of commit 160eb6e (the Ring oscillator document, section Drawn ring).
