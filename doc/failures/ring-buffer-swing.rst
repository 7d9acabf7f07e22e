Phase buffers behind the small ring swing at ff
===============================================

What failed
-----------

The ring bench at ff_n40C_1v89 (signoff sim ring, sizes of 91a7a66, wire
estimates from the extraction of 26e7e8b) stopped in band 15, whose third
control point (vint = 0.4 V) counted no cycle on ph0, also with the windows
widened twice. A rerun of that deck with the ring nodes saved showed the
ring oscillating at 1753 MHz with r0 between 0.71 and 1.50 V, while ph0 stayed
between 0.95 and 1.92 V. At vint = 1.49 V and 0.945 V the ring ran at 2103
and 1964 MHz, r0 reached down to 0.49 and 0.61 V, and ph0 swung rail to
rail.

Cause
-----

The stage of 91a7a66 buys its speed with a small swing, and its low level
rises as the tail current falls. The phase buffer's first inverter then sees
a swing of about 0.8 V around its threshold, which it does not follow at
1.75 GHz. With the estimates of 19303ce the same band ran at 1491.5 MHz at
that point and its buffer followed. The estimates of 26e7e8b draw each ring
node's coupling to its own switch nodes between the nodes, as the fringe of
its own capacitors, which makes the ring about 12 % faster (band 15 at
ss_125C_1v71 ends at 943.8 MHz against 829.3 MHz), so the buffers meet the
small swing at a higher frequency.

Fix
---

Not made, since the sizes were frozen for the layout at 91a7a66. The ring now
has about 12 % more speed than the band plan needs at ss_125C_1v71. A wider
cross-coupled pair (M3, M4) gives some of it back and widens the swing, both
of which help here, and it lowers the top at ff. In a sizing deck on the same
estimates, M3 and M4 at 8 um gave band 15 at ss_125C_1v71 843.7 MHz at
vint = vdda - 0.4 V, and at ff_n40C_1v89 1943.9 MHz at the rails and
1459.4 MHz at vint = 0.4 V, where ph0 followed the ring, with band 0
starting at 466.9 MHz. That leaves no margin at ss. A smaller tail would
lower the frequency too, but it would also narrow the swing. The phase buffer's
threshold could instead be moved toward the ring's swing, which changes a
cell that the phases bench depends on.

The resized stage, its layouts and the differential buffers are held at commit
314f32a and left the product at commit 517ef82. The product keeps the stage of the first loop and its
layout of commit 160eb6e (the Ring oscillator document, section Drawn ring).
