Phase spacing under mismatch
============================

What failed
-----------

Row phase_spacing allows 6 ps. In the 20-sample run of the phases bench on the
schematic (``signoff sim signoff/gonlane.toml phases --corner tt_27C_1v80
--samples 20``), every sample missed it. On ring8 of commit 2b92a1f the worst
errors were 26.9 to 79.0 ps (sample 13, spacing 6), and on the ring before it
29.6 to 81.7 ps (sample 1, spacing 5). The nominal errors were 1.24 ps and
0.01 ps. The same deck on the extracted ring of commit 19303ce, in a trial
configuration that is not in the repository, gave 32.2 to 109.1 ps.

The differential buffers described below cut the worst error to about 16 ps,
and none of them meets the row.

Cause
-----

The phase buffers carry almost all of it. Samples were run again at their
operating points with the ring nodes saved. The zero crossings of
r(k) - r(k+4) were spaced within 2.0 ps of T/8 in sample 13 of the resized
ring, and within 3.2 ps and 9.2 ps in samples 1 and 17 of the earlier one. The
delay from those crossings to the phase outputs varied from buffer to buffer
by 80, 82 and 72 ps.

The first inverter of the single-ended phase_buf switched on one ring node,
which swings from about 0.46 V to 1.63 V at about 2 V/ns, with the kit's
smallest devices (W = 1 um and 0.5 um at L = 0.15 um). The kit draws the
threshold of nfet_01v8 with a sigma of 3.356 mV um / sqrt(W L), multiplied by
length and width factors that reach 1.42 and 1.46 at L = 0.15 um and
W = 0.5 um, and that of pfet_01v8 with 5.856 mV um / sqrt(W L). The small
inverter therefore moved its switching time by 21 to 36 ps sigma a spacing,
against the 0.7 ps a buffer of design review row R10.

Fix
---

A phase_buf that compares r(k) with r(k+4) in a differential pair makes the
edge follow the crossing of the two nodes and no longer a device threshold.
Every ring node then carries two pair inputs of the inp kind and two of the
inn kind. Three such buffers were built and run (the attempts below, the first
of them the phase_buf of commit ea8a04a). Commit 517ef82 took them out of the
product with the resized ring, so the product still has the single-ended
buffer, because their load needs the faster ring.

The pair alone does not set the error. With 10 mV in series with one gate of
one buffer, a nominal design run showed how far each device moves the output
edge, and the mirror and the first inverter after it weigh about as much as
the pair.
Their currents set how fast the pair's output slews, so a mismatch of a few
percent in them moves the edge by several picoseconds.

Area in the pair costs ring-node load at about the full gate capacitance,
because the two inputs are complementary and the tail stays still. With the
stage sizes of 2b92a1f the ring reaches 800 MHz only in band 15 near its top
once each node carries 30 to 40 fF more, so a larger pair cannot be tried
until the ring is faster.

Every attempt below ran ring8 with the stage sizes of 2b92a1f and the sixteen
buffers wired as in the product (``signoff sim ... phases --corner tt_27C_1v80
--samples 20``), in runs whose circuits are not in the repository, since no commit
holds that ring with these buffers. The load and current figures come from a
design bench that is not in the repository either, which drives
sixteen buffers from sine sources at 800 MHz (0.47 V amplitude at the node,
through 700 ohm with 60 fF on each node) and takes the charge drawn from a
node as it rises from 0.8 V to 1.3 V. The single-ended buffer loaded a node by
4.5 fF on the same bench.

Attempt 1: pair with a mirror load
----------------------------------

A 5-transistor amplifier (pair nfet W = 4 um, L = 0.3 um, mirror pfet 4/0.3,
tail nfet 2/0.5 with its gate on vdda) drives two inverters (2/1 and 4/2 at
L = 0.15 um, pfet width first). It loads a ring node by 39.6 fF and draws
152 uA on average from vdda at 800 MHz.

Run folder build/signoff/buffer-attemptA. The worst errors of 19 samples were
4.99 to 16.98 ps (sample 16, spacing 4), and the sigma of a spacing was 3.6 to
7.1 ps. Sample 5 gave no figure, since band 15 topped out at 798.7 MHz and the
bench stopped with "error: the frequency of band 15 does not rise with vint".
The other samples needed band 15 at vint = 1.22 to 1.28 V.

Attempt 2: resistor-loaded first stage
--------------------------------------

A first pair (nfet 4/0.3) with res_high_po loads (W = 1 um, L = 12 um) and a
2/1 tail feeds a 5-transistor amplifier (pair 8/0.5, mirror pfet 12/0.5, tail
3/1), which drives three inverters (4/2, 4/2, 6/3). On the design bench its
first pair moved the edge by 0.13 ps a millivolt, against 0.47 ps for the
second stage's mirror. It loads a ring node by 31.5 fF and draws 431 uA.

Run folder build/signoff/buffer-attemptB. The worst errors of 19 samples were
5.74 to 15.87 ps (sample 16, spacing 4), and the sigma of a spacing was 3.4 to
6.3 ps. In sample 10 the vint search stopped with "error: the frequency of
band 15 does not rise with vint" after a probe at 800.04 MHz. The other
samples chose band 15 at vint = 1.07 to 1.11 V.

Attempt 3: mirror load with twice the current
---------------------------------------------

Attempt 1 with a mirror twice as wide (pfet 8/0.3), a tail twice as wide (4/0.5)
and a first inverter of 4/2. Without the larger inverter it loaded a ring node
by 42.3 fF and drew 214 uA.

Run folder build/signoff/buffer-attemptC. Only 11 of 20 samples found
800 MHz, since band 15 topped out at 798.0 to 799.9 MHz in the other nine. In
those 11 the worst errors were 5.19 to 14.75 ps (sample 16, spacing 4), and the
sigma of a spacing was 2.1 to 7.0 ps.

Sample 16 and spacing 4 gave the worst error in all three attempts. Sample 16
of attempt 1 was run again at its vint (band 15, 1.2676 V, 10 ns at 6.25 ps,
803.5 MHz) with the ring nodes saved. Its crossings of r(k) - r(k+4) were
spaced within 2.1 ps of T/8, and of the 14.0 ps error of spacing 4 the
buffers gave 12.8 ps, so the buffers still carry most of the error.

Choice for the resized ring
---------------------------

Attempt 1 went into phase_buf at commit ea8a04a. Attempt 2 does not
follow the ring of 91a7a66 with the estimates of 7aedee4. In band 15 at
vint = 0.9 V (1.1 GHz, ring node swing 0.60 to 1.48 V, tt_27C_1v80) its first
stage swung only 0.57 V and the second stage's output stayed between 0.38 and
0.70 V, so ph0 did not switch. Attempt 1 switched on that ring (band 15 at
1.106 GHz in the first probe of a nominal phases run). That run chose band 12,
but its measuring runs read 1.03 %, 0.56 % and 0.33 % above 800 MHz while the
last coarse probe had read 799.02 MHz, so it stopped with "error: the measuring
run missed 800 MHz by more than 0.1 % three times". Attempt 3 loads the ring
more, and its 11 samples show no clear gain over attempt 1.

Attempt 1 also follows the ring where the single-ended buffer did not. The mmd
bench at ff_n40C_1v89 ran ring8 in band 15 with vint and vprop on vdda at
1965.4 MHz, and the divider behind its buffer counted every cycle (circuits of
commit 90b3d14, run folder build/signoff/buffer-mmd-ff). The load costs the ring speed. The ring bench at
ss_125C_1v71 (same commit, build/signoff/buffer-ring-ss) gave 189.2 to 833.5 MHz against
199.9 to 943.8 MHz with the single-ended buffers, so band 15 now ends 11.7 %
lower, and the wide overlap fell from 6.20 % to -0.77 %.

A pair large enough for the row will have to wait for a faster ring. A first
stage shared by phases k and k + 4, or a divider fed from a phase output
with equal dummy loads on the other seven, would halve the gates on each ring
node.
