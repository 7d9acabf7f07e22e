Operating point of the whole loop
=================================

The whole-loop run found no operating point at ss_125C_1v71 and ff_n40C_1v89. ngspice gave up on dynamic and true
gmin stepping and on source stepping, and its transient operating point then repeated for more than 25 minutes.
With the detector, pumps and ring of December 2026 the same happened at every corner, with or without .ic lines.

Cause: two effects together. The operating point of the analog part alone needs ngspice's transient operating
point, in which the ring oscillates. With the logic in the deck, each such attempt ends with new levels at the
bridges, so the event loop asks for yet another operating point and never ends. A .ic line of any value (even the
one that the free operating point gives vint) also made gmin stepping fail where it had converged before.

Fix: operating points of the parts. The bench solves the IP with the logic's bridges, d_cosim and ring8 taken out
and every net that they drive held at 0 V, which is where the logic's outputs sit at the operating point, and it
solves ring8 with its lane samplers alone, with r0 at vdd and r4 at 0 V. Both converge within seconds by ordinary
gmin stepping. The runs with the logic then give every node of the IP and the lane samplers its value from these
by .ic, with C_I at its preset, and their operating point converges at the first attempt because nothing is left
to solve but the devices' internal nodes. Nodes that only a bridge drives are left out, because KLU cannot hold a
.ic on a node that has no element of its own. A .nodeset from the same values was not enough, uic failed on its
first step because the transistors' internal body nodes then start at 0 V, and a transient operating point limited
to 100 ns left the filter reference at 0.53 V instead of 0.86 V.
