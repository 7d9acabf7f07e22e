Band capacitors near the ring-node tracks
=========================================

What failed
-----------

When the ring-node tracks moved next to the device row, DRC of ring8 found 8
errors of capm.2b_a (bottom plate 1.2 um from other metal3) in the kit's
KLayout deck and 32 of capm.11 (MIM layer 1.34 um from unrelated metal3) in
Magic's full rules.

Cause
-----

The capacitors were centred on the device row, whose edge was only 0.6 um
from the outp track. The 4.43 um capacitors then came within 1.0 um of the
track.

Fix
---

The capacitors are centred between the outp track and the first track of the
outer channel, and the outer channel starts far enough out that the largest
capacitor keeps 1.45 um from metal3 on both sides.
