Vias with no cut
================

What failed
-----------

After the device runs were packed closer, LVS of ring8 found 104 nets in the
layout against 100 in the schematic. In every unit the top plate of C1 was a
net of its own, and Magic's DRC and the kit's deck both passed.

Cause
-----

The via3 that joins C1's top-plate strap to the outp track was centred at
x = 33.7625 um, half way between two points of the 5 nm grid. Magic held the
via area, but it wrote no via3 cut for it in the GDS, so the strap stopped on
the track without a connection. DRC checks the via areas and their
enclosures, not a missing cut.

Fix
---

Every via and every vertical strap is centred on a 10 nm grid before it is
drawn, so Magic writes a cut for each via.
