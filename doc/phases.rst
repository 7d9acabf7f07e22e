Phase spacing bench
===================

The phases bench (benches/phases.sp) measures how evenly the eight phases of
ring8 are spaced at 800 MHz, untrimmed, with the ring's real loads. Each phase
drives a lane sampler (lane_sampler, on its own supply vlane), whose schematic
carries a 10 fF estimate of its phase line, and fvco drives the divider (mmd)
at D = 8, whose output carries a 10 fF estimate of the detector's input and
wire. vprop stays at vdda/2. The deck is a plain ngspice deck that signoff
runs once for each fixed-seed mismatch sample of row phase_spacing (20 samples
at tt_27C_1v80). signoff supplies ring8 as its schematic with wire estimates
until the drawn block is listed with its layout, and the same deck then runs
on the extracted ring.

Operating point
---------------

Mismatch moves the ring's frequency, and the band that holds 800 MHz moves
whenever the ring is resized, so every run finds its own band and vint. The
search runs short transients with a 25 ps step limit. Each reads the period
of the second cycle of ph0, which is within 0.05 % of the steady period. Each
transient starts from ``.ic v(xring.r0)=0 v(xring.r4)={vdd}``, since the
balanced ring is an equilibrium.

1. Band 15 is probed at vint = vdda/2. Where it runs below 800 MHz, band 15
   is kept.
2. A second band is probed, chosen on the assumption that each step of the
   code adds 13 % of band 15's period.
3. The period is taken as linear in the code through the two probes. Of the
   two bands on either side of 1.25 ns, the one whose predicted frequency is
   nearer 800 MHz in ratio is chosen, and probed unless it already has been.
4. vint is found by a secant from vdda/2, whose first step assumes a gain of
   30 % a volt, within 0.2 V to vdda - 0.2 V. The search stops within 0.02 %
   of a frequency 0.12 % below 800 MHz, because the coarse probes read 0.06 to 0.19 %
   slower than the measuring run.
5. The measuring run uses a 6.25 ps step limit (200 steps a cycle). If it
   reads more than 0.1 % from 800 MHz, vint is corrected with the last secant
   slope and the run is repeated, three times at most.

Each probe runs long enough for its cycles at a bound on its period, so a
band 15 below 500 MHz fails its measure. A failed measure that later lines
use voids the run in signoff. The deck also prints a line starting with
"error:" and exits with status 1 in these cases:

- a transient gives too few edges on ph0 for its measures,
- the second band is not slower than band 15,
- the frequency does not rise with vint,
- vint reaches the same limit twice,
- the vint search needs more than 12 transients,
- three measuring runs miss 800 MHz by more than 0.1 %,
- the final vint lies outside the control range of 0.4 V to vdda - 0.4 V.

The search changes the band bits and vint with ``alter`` on their sources,
so no ``reset`` is needed. The mismatch of a sample is kept across the
transients. On the deck of sample 1, two transients in turn and a third after
a ``reset`` gave the same edge times to 1 fs.

Measurement
-----------

The measuring run holds two settling cycles and four measured cycles. Its
window opens a 32nd of a period before the third rising crossing of vdd/2 on
ph0. For each phase k, m_k is the mean time of its first four rising
crossings of vdd/2 in the window, and T is the mean period of ph0 over the
same cycles. The error of spacing k is m_k - m_(k-1) - T/8 for k = 1 to 7,
and spacing 8 is m_0 + T - m_7 - T/8, so the eight errors sum to zero.

Longer runs at a fixed operating point show that four cycles are enough. From
the third cycle on, each spacing varied by at most 0.04 ps over 15 and 10
cycles (samples 1 and 17 of the product ring in an earlier run) and by
0.13 ps over 10 cycles (sample 13 of the resized ring of commit
2b92a1f). The mean over cycles 3 to 6 was within
0.09 ps of the last cycle, and the divider's cycle of eight does not show.

.. list-table:: Figures
   :header-rows: 1

   * - Figure
     - Unit
     - Meaning
   * - spacing_error_ps
     - ps
     - largest magnitude of the eight spacing errors (row phase_spacing, at most 6)
   * - spacing1_ps to spacing8_ps
     - ps
     - error of each spacing, signed, spacing k from ph(k-1) to phk, spacing 8 from ph7 to the next ph0
   * - frequency_mhz
     - MHz
     - frequency of ph0 in the measuring run
   * - band
     -
     - band code found
   * - vint_v
     - V
     - vint found

Results
-------

The product ring (ring8 with the single-ended phase_buf, schematic with wire
estimates) misses row phase_spacing in every sample. The mismatch run
(``signoff sim signoff/gonlane.toml phases --corner tt_27C_1v80 --samples 20
-j 3 --out build/signoff/phases-mc``, on the circuits of commit
517ef82) gave worst errors of 29.90 to 78.08 ps (sample 1,
spacing 5). Every sample found 799.43 to 799.66 MHz, in band 12 with vint
from 0.994 to 1.073 V, except sample 19 in band 13 at 0.727 V.
tools/phases_spread.py gave:

.. list-table:: Spread of each spacing over 20 samples (ps)
   :header-rows: 1

   * - Spacing
     - Mean
     - Sigma
     - Lowest
     - Highest
   * - 1
     - 8.69
     - 24.29
     - -50.16
     - 36.43
   * - 2
     - -12.94
     - 25.95
     - -65.47
     - 24.58
   * - 3
     - 9.56
     - 20.74
     - -36.88
     - 51.38
   * - 4
     - 0.79
     - 27.36
     - -55.52
     - 48.35
   * - 5
     - -0.80
     - 38.59
     - -78.08
     - 54.72
   * - 6
     - -7.47
     - 29.92
     - -68.86
     - 65.01
   * - 7
     - 5.79
     - 31.86
     - -64.44
     - 55.33
   * - 8
     - -3.63
     - 31.06
     - -50.13
     - 56.30

.. list-table:: Worst error of each sample (ps)
   :header-rows: 1

   * - Sample
     - Worst
     - Spacing
     - Sample
     - Worst
     - Spacing
   * - 1
     - 78.08
     - 5
     - 11
     - 50.13
     - 8
   * - 2
     - 63.52
     - 2
     - 12
     - 40.08
     - 1
   * - 3
     - 46.85
     - 7
     - 13
     - 68.86
     - 6
   * - 4
     - 29.90
     - 4
     - 14
     - 54.72
     - 5
   * - 5
     - 65.47
     - 2
     - 15
     - 56.30
     - 8
   * - 6
     - 34.25
     - 3
     - 16
     - 44.54
     - 6
   * - 7
     - 36.88
     - 3
     - 17
     - 76.73
     - 5
   * - 8
     - 40.94
     - 8
     - 18
     - 32.82
     - 5
   * - 9
     - 65.01
     - 6
     - 19
     - 55.52
     - 4
   * - 10
     - 64.44
     - 7
     - 20
     - 30.62
     - 7

Differential buffers
--------------------

A phase_buf that compares r(k) with r(k+4) in a differential pair with a
mirror load removes the single node's threshold from the edge. Three sizings
were run with 20 samples on the resized ring (stage sizes and wire estimates
of 2b92a1f), in runs whose circuits are not in the repository, since no commit
holds that ring with these buffers. None met row phase_spacing, and each loads a ring node by 30 to
42 fF, which the product ring cannot carry. Failure note "Phase spacing under
mismatch" describes each.

.. list-table:: Differential buffers, 20 samples at tt_27C_1v80
   :header-rows: 1

   * - Buffer
     - Node load (fF)
     - Samples at 800 MHz
     - Worst errors (ps)
     - Sigma of a spacing (ps)
   * - pair 4/0.3, mirror 4/0.3
     - 39.6
     - 19
     - 4.99 to 16.98
     - 3.6 to 7.1
   * - resistor-loaded pair, then pair with mirror
     - 31.5
     - 19
     - 5.74 to 15.87
     - 3.4 to 6.3
   * - pair 4/0.3, mirror 8/0.3, tail 4/0.5
     - 42
     - 11
     - 5.19 to 14.75
     - 2.1 to 7.0

Where the single-ended error arises
-----------------------------------

Sample 13 of a run on the resized ring of commit 2b92a1f, which
had the same single-ended buffers, was run again with its operating point
fixed and the ring nodes saved (a copy of its deck, band 12, vint = 0.8324 V,
16 ns at 6.25 ps). The
zero crossings of r(k) - r(k+4), which those buffers did not see, were spaced
within 2.0 ps of T/8. The delay from each crossing to the rising edge of its
phase varied by 80 ps from buffer to buffer (-32.8 to +47.0 ps about their
mean), which is the whole of the error at the phase outputs (79.1 ps at
spacing 6). On the product ring, samples 1 and 17 of an earlier run gave ring spacings within
3.2 ps and 9.2 ps and buffer delays spread over 82 ps and 72 ps.

The ring nodes swing from about 0.46 V to 1.63 V and slew at about 2 V/ns at
mid-swing, and the buffer's first inverter switched on a single node. Its
devices were the kit's smallest (W = 1 um and 0.5 um at L = 0.15 um), so their
threshold mismatch moved the switching time by several picoseconds for every
10 mV. The measured sigma of 21 to 36 ps a spacing is about 30 times the
0.7 ps a buffer of design review row R10.

Extracted ring
--------------

The extracted product ring does not reach 800 MHz at tt (its top is
522.5 MHz, Layout of ring8, section Extracted speed). A trial configuration,
which is not in the repository, listed the resized ring
with its layout at commit 19303ce (stage sizes of 2b92a1f, capacitance only) and ran the deck of commit 5de62ac. The ``.ic``
on xring.r0 and xring.r4 reached the extracted nets. The nominal run found band 13 at
vint = 0.8550 V, read 799.67 MHz and gave a worst error of 2.24 ps
(spacing 4). With 20 samples (``--samples 20``) every sample chose band 13,
with vint from 0.844 to 0.863 V and 799.50 to 799.78 MHz, and the worst errors
were 32.2 to 109.1 ps (sample 19, spacing 2). The samples draw their mismatch
on the extracted devices, so they do not match the schematic samples of the
same number.

.. list-table:: Spread of each spacing over 20 samples on the extracted ring (ps)
   :header-rows: 1

   * - Spacing
     - Mean
     - Sigma
     - Lowest
     - Highest
   * - 1
     - 5.93
     - 43.21
     - -41.44
     - 81.60
   * - 2
     - -2.27
     - 41.77
     - -82.47
     - 109.11
   * - 3
     - -1.89
     - 30.82
     - -74.52
     - 69.30
   * - 4
     - 11.89
     - 37.49
     - -84.97
     - 63.29
   * - 5
     - 1.88
     - 28.55
     - -47.08
     - 39.20
   * - 6
     - 3.87
     - 27.33
     - -48.23
     - 50.34
   * - 7
     - -3.53
     - 31.95
     - -50.97
     - 58.40
   * - 8
     - -15.88
     - 30.77
     - -66.22
     - 39.33

On the layout at commit 08ce29f, with the earlier stage sizes, the extracted
ring read 467 MHz in band 15 at vdda/2 and 535 MHz at vint = 1.6 V, and the
run stopped with "error: 800 MHz lies outside the control range of band 15".

Run time
--------

In a mismatch run on the resized ring's schematic every sample took five
search transients and one measuring run, and ngspice reported 12.9 to 20.1 s
of analysis time a sample (16.3 s on average). The whole run of 20 samples
took 5 min 55 s on one job. The
same search had taken 15.7 to 31.1 s a sample in an earlier run, while the
machine carried more simulations of other blocks. On the extracted ring a
sample took four or five search transients and one measuring run, and 11.9 to
20.2 s (15.8 s on average).

Spread over the samples
-----------------------

tools/phases_spread.py reads the run logs of a finished ``signoff sim ...
phases --samples N`` or ``signoff run`` folder (spec/phases/CORNER_sample_N)
and prints the mean, standard deviation (n - 1) and extremes of each spacing
error, and the worst error of each sample with its spacing and operating
point::

    python3 tools/phases_spread.py build/signoff/phases-mc --samples 20

It stops with status 1 when a sample's log is missing, when a figure is not
found, or when a sample's spacing_error_ps is not the largest of its printed
spacing errors. It judges nothing and gates nothing.
