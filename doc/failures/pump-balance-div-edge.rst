Pump balance point lost on the time grid
========================================

What failed
-----------

At ss_125C_1v71 the pump bench's mismatch sample 5 stopped with "cp_i still
delivers -0.00499 fC a cycle at -94.2 ps, off its balance point" (commit
8391890, ``signoff sim signoff/gonlane.toml pump --corner ss_125C_1v71 -j 1``).
The servo run of that sample, repeated alone from the sample's own header and
netlist, failed with the same words.

Cause
-----

In the servo run, cp_i's charge held from cycle to cycle swung by about
0.04 fC, and the div edge moved between -83 and -112 ps against ref with a
period of three cycles, while the servo asked for steps of 4 to 11 ps. The div
edge comes from a B source, which the step control cannot see. Between the
fall of ref and its next rise the step grows to its 250 ps cap, so a div edge
that leads ref fell inside one step (0.04 V before it and 1.37 V after it). The
detector then saw an edge whose time depended on where the grid fell. A div
edge that lags ref follows the breakpoint of ref's own edge and is resolved
there. The samples at tt_27C_1v80 settled into patterns of two to four cycles
whose charge swung by 0.002 to 0.005 fC, small enough to pass.

Fix
---

Two pulse sources, each loaded by a resistor alone, put breakpoints every
100 ps from 600 ps ahead of each ref edge up to it. Every cycle then has the
same time grid where a leading div edge falls, with steps of 10 to 40 ps. In
repeats of ss sample 5 and tt samples 1, 4 and 5 the div edge then held within
0.6 ps over most of the read, and cp_i's mean charge a cycle over the read was
below 0.0001 fC in each. The ss sample still showed one jump of 0.019 fC near
the end of its run, where the grid after one breakpoint differed from the
cycles before. Its run took 32352 Newton iterations against 27799
before. The bench then met both spur rows with all ten samples at
tt_27C_1v80 and at ss_125C_1v71 (commit 9739bf7, ``signoff sim
signoff/gonlane.toml pump --corner CORNER -j 1``), and sample 5 at ss read
-84.93 dBc at -110.1 ps. The sweep and servo runs of the ten samples at
ff_n40C_1v89, run alone from headers written as signoff writes them (seed n for
sample n) with the nominal run's gains, found the balance point in every sample,
at offsets from 20.4 to 172.0 ps.

A 1 pF capacitor on the ideal divider source was tried first. Its charge
gives the step control an error to bound at every div edge, and it mended the
ss sample (0.0004 fC a cycle, the edge within 1 ps), but the grid around the
edge then changed from cycle to cycle. The charge of cp_i swung by 0.01 to
0.02 fC a cycle at tt, and samples 1 and 5 at tt_27C_1v80 failed the same check
(commit 75750c4). It also took 34903 iterations in the ss sample.
