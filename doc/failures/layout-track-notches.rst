Notches along the metal3 tracks
===============================

What failed
-----------

The first full layout of ring8 had 16 metal3 spacing errors (m3.2) in the
kit's KLayout deck and 56 in Magic's full rules, all along the tracks of the
gate channel.

Cause
-----

The tracks were 0.30 um wide, and the metal3 pads of via2 (0.33 um) and via3
(0.32 um) stood 0.015 um proud of the track on each side. Two pads less than
0.3 um apart left a notch between them that counts as a spacing error.

Fix
---

Tracks are drawn 0.33 um wide, as wide as the via pads, so a pad never stands
out of its track. At a 0.7 um pitch the tracks keep 0.37 um between them.
