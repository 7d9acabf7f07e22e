Phase spacing bench
===================

The phases bench (benches/phases.sp) measures how evenly the eight phases of
ring8 are spaced at 800 MHz, untrimmed, with the ring's real loads. Each phase
drives a lane sampler (lane_sampler, on its own supply vlane) through a 10 fF
estimate of the phase line, and fvco drives the divider (mmd) at D = 8, whose
output carries a 10 fF estimate of the detector's input and wire. vprop stays
at vdda/2. The deck is a plain ngspice deck that signoff runs once for each
fixed-seed mismatch sample of row phase_spacing (20 samples at tt_27C_1v80).
signoff supplies ring8 as its schematic with wire estimates until the drawn
block is listed with its layout, and the same deck then runs on the extracted
ring.

The phase-line estimates are placed in the deck because the lines lie outside
the drawn block. Until spice/ring8.spice drops its own phase-line estimates
(5.24 to 5.26 fF a line at commit 2b92a1f), a schematic run carries both,
nearly equal on all eight lines.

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
cycles (samples 1 and 17 of the earlier ring) and by 0.13 ps over 10 cycles
(sample 13 of the resized ring). The mean over cycles 3 to 6 was within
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

Results with the differential buffer
------------------------------------

phase_buf compares r(k) with r(k+4) in a differential pair with a mirror load
(commit ea8a04a). Three sizings were run with 20 samples on ring8 with the
stage sizes and wire estimates of 2b92a1f, in a configuration outside the
repository that listed that ring with the new buffers. None met row
phase_spacing. Failure note "Phase spacing under mismatch" describes each.

.. list-table:: Differential buffers, 20 samples at tt_27C_1v80
   :header-rows: 1

   * - Buffer
     - Node load (fF)
     - Samples at 800 MHz
     - Worst errors (ps)
     - Sigma of a spacing (ps)
   * - pair 4/0.3, mirror 4/0.3 (in phase_buf)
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

The node load is the charge a buffer pair draws from a ring node driven at
800 MHz, from a design bench outside the repository. The single-ended buffer
drew 4.5 fF on it. With the heavier load the ring needed band 15 at
vint = 1.07 to 1.28 V, and the samples that gave no figure stopped in the
search with "error: the frequency of band 15 does not rise with vint".

On ring8 of commit 7aedee4 (stage of 91a7a66) with the buffer of ea8a04a, the
nominal run (``signoff sim signoff/gonlane.toml phases --corner tt_27C_1v80
--samples 0``) chose band 12 near vint = 0.95 V but gave no figure. Its three
measuring runs read 1.03 %, 0.56 % and 0.33 % above 800 MHz, against the 0.06
to 0.19 % that the coarse search allows for.

Results with the single-ended buffer
------------------------------------

The figures below are from ring8 at commit 2b92a1f, its schematic with the
wire estimates of that commit, the single-ended phase_buf of that commit, and
benches/phases.sp at commit eb9f525.

The nominal run (``signoff sim signoff/gonlane.toml phases --corner
tt_27C_1v80 --samples 0``) found band 12 at vint = 0.8322 V and read
800.53 MHz. Its worst error was 1.24 ps (spacing 4, with -1.06 ps on
spacing 8). The ring-node estimates differ between r0 to r3 (21.7 to 21.9 fF)
and r4 to r7 (22.0 to 22.3 fF), which accounts for a nominal error of this
order.

Nominal runs at the other corners found 800 MHz as well, although the row
holds at the typical corner alone. At ss_125C_1v71 the search chose band 15
at vint = 0.898 V (worst error 2.68 ps), and at ff_n40C_1v89 band 5 at
1.0005 V (0.63 ps), where a second measuring run was needed.

The mismatch run (``signoff sim signoff/gonlane.toml phases --corner
tt_27C_1v80 --samples 20``) missed row phase_spacing in every sample, with
worst errors of 26.9 to 79.0 ps. Every sample chose band 12, with vint from
0.822 to 0.844 V and 800.49 to 800.57 MHz. tools/phases_spread.py gave:

.. list-table:: Spread of each spacing over 20 samples (ps)
   :header-rows: 1

   * - Spacing
     - Mean
     - Sigma
     - Lowest
     - Highest
   * - 1
     - -0.89
     - 21.47
     - -39.12
     - 38.47
   * - 2
     - 2.98
     - 25.18
     - -52.51
     - 46.27
   * - 3
     - 6.94
     - 32.17
     - -57.81
     - 71.89
   * - 4
     - -7.13
     - 23.24
     - -50.97
     - 30.93
   * - 5
     - 3.40
     - 24.58
     - -45.50
     - 49.24
   * - 6
     - -1.19
     - 35.75
     - -52.52
     - 79.02
   * - 7
     - -6.57
     - 34.40
     - -71.54
     - 48.02
   * - 8
     - 2.46
     - 34.09
     - -72.89
     - 53.45

.. list-table:: Worst error of each sample (ps)
   :header-rows: 1

   * - Sample
     - Worst
     - Spacing
     - Sample
     - Worst
     - Spacing
   * - 1
     - 44.47
     - 3
     - 11
     - 52.51
     - 2
   * - 2
     - 52.52
     - 6
     - 12
     - 43.39
     - 7
   * - 3
     - 71.89
     - 3
     - 13
     - 79.02
     - 6
   * - 4
     - 48.02
     - 7
     - 14
     - 43.97
     - 8
   * - 5
     - 46.27
     - 2
     - 15
     - 50.97
     - 4
   * - 6
     - 76.03
     - 6
     - 16
     - 71.54
     - 7
   * - 7
     - 72.89
     - 8
     - 17
     - 53.45
     - 8
   * - 8
     - 26.88
     - 4
     - 18
     - 57.81
     - 3
   * - 9
     - 48.91
     - 7
     - 19
     - 46.90
     - 8
   * - 10
     - 57.03
     - 3
     - 20
     - 34.35
     - 8

Where the single-ended error arose
----------------------------------

Sample 13 was run again with its operating point fixed and the ring nodes
saved (a copy of its deck, band 12, vint = 0.8324 V, 16 ns at 6.25 ps). The
zero crossings of r(k) - r(k+4), which those buffers did not see, were spaced
within 2.0 ps of T/8. The delay from each crossing to the rising edge of its
phase varied by 80 ps from buffer to buffer (-32.8 to +47.0 ps about their
mean), which is the whole of the error at the phase outputs (79.1 ps at
spacing 6). On the earlier ring, samples 1 and 17 gave ring spacings within
3.2 ps and 9.2 ps and buffer delays spread over 82 ps and 72 ps.

The ring nodes swing from about 0.46 V to 1.63 V and slew at about 2 V/ns at
mid-swing, and the buffer's first inverter switched on a single node. Its
devices were the kit's smallest (W = 1 um and 0.5 um at L = 0.15 um), so their
threshold mismatch moved the switching time by several picoseconds for every
10 mV. The measured sigma of 21 to 36 ps a spacing is about 30 times the
0.7 ps a buffer of design review row R10.

Extracted ring
--------------

A trial configuration outside the repository listed ring8 with
build/layout/ring8.gds as it stood at commit 19303ce (stage sizes of
2b92a1f, capacitance only) and ran the deck of commit 5de62ac. The ``.ic``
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

In the mismatch run on the schematic every sample took five search transients
and one measuring run, and ngspice reported 12.9 to 20.1 s of analysis time a
sample (16.3 s on average). The whole run of 20 samples took 5 min 55 s. The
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
