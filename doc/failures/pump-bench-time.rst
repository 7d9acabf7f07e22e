Pump bench over the CI budget
=============================

What failed
-----------

In the whole CI run of commit 196d988 the pump bench took about 80 wall
minutes on eight shared cores: 9.3, 8.1 and 9.1 minutes at the three corners
and 4.6 to 6.1 minutes for each of the ten mismatch samples at tt. That is a
third of the 150 CPU minutes that all benches together may take.

Cause
-----

The integer-mode loop deck ran 2.5 us with the step capped at 25 ps, about
100,000 time points, and every sample repeats it. Most of each 10 ns cycle is
quiet, so most of those points carried no edge. The replay runs capped the step
at 20 ps for 600 ns each, the calibration case held each drive for 1 us
although vpf settles within 0.6 us, and the ring gain run took 12.5 ps steps for
a ring that runs at 400 to 925 MHz in band 8.

Fix
---

The loop deck now runs with reltol = 2e-4 and a 250 ps step cap, so the step
is set by the edges and grows between them. The replay runs use reltol = 1e-4
and a 100 ps cap. The calibration windows are 0.7 us with a 1 ns cap, and the
gain run sizes its windows for 450 MHz and its step for 1 GHz. No case, corner
or sample was dropped, and the loop still runs 2.5 us, because its spur is
still falling at that time (Phase detector and charge pumps, section "Run
time"). With the default reltol a looser cap is not enough. On the earlier filter,
caps of 250 ps and 100 ps moved the loop's spur at 2.5 us by 6 and 22 dB, and a
100 ps cap moved the replay's still charge of cp_p by half.

The whole bench, three corners and ten samples, then took 24.6 CPU minutes.
