Phase spacing bench
===================

The phases bench (benches/phases.py) measures how evenly the eight phases of
ring8 are spaced at 800 MHz, untrimmed, with the ring's real loads. Each phase
drives a lane sampler (lane_sampler, on its own supply vlane), whose schematic
carries a 10 fF estimate of its phase line, and fvco drives the divider (mmd)
at D = 8, whose output carries a 10 fF estimate of the detector's input and
wire. vprop stays at vdda/2. The bench is a command bench that signoff
runs once for each fixed-seed mismatch sample of row phase_spacing (20 samples
at tt_27C_1v80), and its decks include $SIGNOFF_HEADER, which sets the
sample's seed, and $SIGNOFF_NETLIST. signoff supplies ring8 as its schematic
with wire estimates until the drawn block is listed with its layout, and the
same bench then runs on the extracted ring.

Operating point
---------------

Mismatch moves the ring's frequency, and the band that holds 800 MHz moves
whenever the ring is resized, so every sample finds its own band and vint.
Every probe is a short transient with a 25 ps step limit that reads the
period of the second cycle of ph0, which is within 0.05 % of the steady
period. Each transient starts from ``.ic v(xring.r0)=0 v(xring.r4)={vdd}``,
since the balanced ring is an equilibrium.

The band is the one that the logic's search leaves for 800 MHz, from the
project's band walk (model/bandwalk.py, as in the loop and settling benches).
The search is binary from the top bit of the band code on each band's held
frequency (vint and vprop at vdda/2) and keeps the band tried nearest the
target. A band that no trial brings within 1/16 of 800 MHz stops the sample,
as cal_fail would stop the logic. The nominal run at tt_27C_1v80 tried bands
8, 12, 14 and 13 and left band 12, so every sample's first ngspice run probes
these four bands in turn, and a band that its search asks for beyond them
gets a run of its own. In these held runs a 3 fF estimate of the divider's
input (the ring bench's) replaces the divider. In sample 5 that moved band 12
at vdda/2 by 7 ppm (763.420 MHz against 763.415 MHz with the divider) and cut
the probe's analysis time from 3.6 s to 1.0 s. Every other run of the bench
carries the divider.

vint is then found in one ngspice run of the whole load, which ends with the
measuring run.

1. The first coarse probe steps from the held point by a gain of 29 % a volt,
   which is the nominal run's gain near 800 MHz in band 12. Later probes
   take the secant through the last two points, within 0.2 V to
   vdda - 0.2 V.
2. The probes aim 0.12 % below 800 MHz, because they read 0.06 to 0.19 %
   slower than the measuring run. Once a probe lies within 0.1 % of that
   aim, one more secant step is taken without a probe.
3. The measuring run uses a 6.25 ps step limit (200 steps a cycle) and stops
   an eighth of a period after its last measured edge of ph0, which it
   places from the last probe's edges. If it reads more than 0.1 % from
   800 MHz, vint is corrected with the last secant slope and the run is
   repeated, three times at most.

The bench exits with status 1, which voids the sample in signoff, in these
cases:

- the search would end in cal_fail,
- a transient gives too few edges on ph0 for its measures (a held run that
  stops short is made once more with a bound of twice the expected period),
- the frequency does not rise with vint,
- vint reaches the same limit twice,
- six coarse probes do not reach the aim,
- three measuring runs miss 800 MHz by more than 0.1 %,
- the final vint lies outside the control range of 0.4 V to vdda - 0.4 V,
- the measuring run's table is missing, garbled or too short, its phases do
  not follow each other in order, or its period misses 800 MHz by more than
  0.1 %.

The runs change the band bits and vint with ``alter`` on their sources,
so no ``reset`` is needed. The mismatch of a sample is kept across the
transients. On the deck of sample 1, two transients in turn and a third after
a ``reset`` gave the same edge times to 1 fs.

Measurement
-----------

The measuring run saves ph0 to ph7 and the ring nodes r0 to r7 and writes
them to phases.txt in its run folder, and tools/phases_spread.py measures the
table. The run holds one settling cycle and four measured cycles. Its window
opens a 32nd of a period before the second rising crossing of vdd/2 on ph0.
For each phase k, m_k is the mean time of its first four rising crossings of
vdd/2 in the window, and T is the mean period of ph0 over the same cycles.
The error of spacing k is m_k - m_(k-1) - T/8 for k = 1 to 7, and spacing 8
is m_0 + T - m_7 - T/8, so the eight errors sum to zero. A phase whose mean
crossing does not follow that of the phase before it within one period stops
the bench.

The ring's own crossings are measured in the same way on the differences
r(k) - r(k+4), rising through zero, in a window that opens a 32nd of a period
before the crossing of r0 - r4 that precedes the first measured edge of ph0.
The buffer error of spacing k is its phase error less its ring error.

Longer runs at a fixed operating point show that four cycles are enough. From
the third cycle on, each spacing varied by at most 0.04 ps over 15 and 10
cycles (samples 1 and 17 of the product ring in an earlier run) and by
0.13 ps over 10 cycles (sample 13 of the resized ring of commit
2b92a1f). The mean over cycles 3 to 6 was within
0.09 ps of the last cycle, and the divider's cycle of eight does not show.

One settling cycle is enough. In the nominal run and samples 1 and 2 of the
20-sample run below, measuring cycles 2 to 5 instead of 3 to 6 moved no
spacing by more than 0.02 ps and the frequency by 0.01 %.

Tests of the measurement (tests/test_phases_spread.py) read tables that
tests/cases/phases/make_waves.py writes with known edge delays: a known set
of spacing and ring errors, the same delays doubled, one phase late (its
spacing long and the next one short by as much), two phases swapped, a run
too short, a missing phase and a garbled value. The last four must stop the
measurement.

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
   * - ring_error_ps
     - ps
     - largest magnitude of the eight spacing errors of the ring's crossings r(k) - r(k+4)
   * - buffer_error_ps
     - ps
     - largest magnitude of the eight differences of phase and ring spacing errors
   * - frequency_mhz
     - MHz
     - frequency of ph0 in the measuring run
   * - band
     -
     - band that the logic's search leaves
   * - vint_v
     - V
     - vint found

Results
-------

The product ring (ring8 with the single-ended phase_buf, schematic with wire
estimates) misses row phase_spacing in every sample. On the stage of commit
8cb0be6, with its cross-coupled pair at 7/8 of the diode, the 20 samples gave
worst errors of 20.38 to 54.37 ps, of which the ring's own crossings give 1.72
to 6.89 ps and the buffers 18.22 to 54.96 ps (``signoff sim
signoff/gonlane.toml phases --corner tt_27C_1v80 -j 1``, with the measuring run
of commit fcca197). The tables below are from the stage with the pair at half
the diode. Its mismatch run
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

Every sample makes two ngspice runs: the held run of bands 8, 12, 13 and 14
(four probes without the divider) and the run of the whole load, which holds
the coarse vint probes and the measuring run. In the 20-sample run below, no
sample asked for a band beyond the four, 18 samples took one coarse probe
and samples 17 and 19 two, and no measuring run was repeated.

Both forms were run on the same 20 samples, one after the other on a machine
shared with about eight other simulations, and timed with ``/usr/bin/time``:

- this bench, at commit 45a5b40: ``signoff sim signoff/gonlane.toml phases
  --corner tt_27C_1v80 --samples 20 -j 1 --out
  build/signoff/phases-tt-20-samples``,
- the deck of commit 3e31966 (benches/phases.sp), through a copy of that
  commit's configuration in the build folder, with its run folder
  build/signoff/phases-deck-tt-20-samples.

.. list-table:: CPU time of 20 samples at tt_27C_1v80
   :header-rows: 1

   * - Form
     - ngspice analysis (min)
     - CPU in all (min)
     - Wall time
     - Transients a sample
   * - deck of 3e31966
     - 14.63
     - 15.35
     - 15 min 24 s
     - 3 to 6 probes, one measuring run
   * - bench of 45a5b40
     - 8.62 (1.75 held, 6.87 whole load)
     - 9.97
     - 10 min 3 s
     - 4 held probes, 1 or 2 coarse probes, one measuring run

The bench took 41 % less analysis time than the deck and 35 % less CPU time
in all, since it starts one more ngspice process a sample. By the same ratio
the 12.4 minutes that the deck took in the CI run of commit 1e48ad9 become
about 7.3. The worst error of every sample moved by at most 0.03 ps between
the two forms (sample 12, 40.083 ps against 40.051 ps), and every sample left
the same band: band 13 in sample 19 and band 12 in the others. In sample 19
band 12 held 758.43 MHz and band 13 839.13 MHz, so band 13 lay nearer
800 MHz. Over the 20 samples band 12 held 758.4 to 777.0 MHz and band 13
839.1 to 859.4 MHz.

The run of commit 8391890 (the same command with the run folder
build/signoff/phases-tt-20-samples-before) took 6.93 CPU minutes (397.8 s
user, 18.0 s system) and 7 min 0 s, of which ngspice spent 1.24 minutes
analysing the held runs and 4.45 minutes the runs of the whole load. A later
run with the same held decks took 1.94 minutes in them, so the load of the
shared machine alone moves CPU times by half. Newton iteration counts do not
depend on that load. The decks of sample 1 from the run folder, run again by
ngspice with ``rusage`` after each transient, gave these counts.

.. list-table:: ngspice runs of sample 1
   :header-rows: 1

   * - Transient
     - Time points
     - Newton iterations
     - In operating points
     - Analysis (s)
   * - held run, four bands
     - 591
     - 2,917
     - 92
     - 2.65
   * - coarse probe
     - 139
     - 860
     - 178
     - 2.40
   * - measuring run
     - 1,087
     - 3,904
     - 178
     - 10.07

The measuring run holds four fifths of the iterations of the whole load, and
every part of it is read except the start from the initial condition and the
settling cycle, which the figures need (section Measurement). Each probe runs
11 to 15 % past the third edge of ph0 that it reads, which is its margin
against stopping short. A smaller margin would save about 3 % of a sample, but
a coarse probe that stops short voids its sample because it has no second
try, so the margin was kept. Skipping the failed first attempt at each
operating point of the whole load saved 4 % of its iterations but moved
sample 16 (failure note "Skipped operating-point iterations in the phases
bench"), so it was taken out again. The bench is therefore unchanged.

Ring crossings and buffers
--------------------------

The 20-sample run of commit 45a5b40 (section Run time) prints the worst
error of the ring's own crossings and of the buffers apart. The ring's
crossings gave worst errors of 2.41 to 9.19 ps a sample (median 4.11 ps), and
5 of 20 samples exceed 6 ps there (samples 5, 10, 12, 17 and 18), so the
ring alone would miss row phase_spacing in those. Over the 160 spacings the
ring's errors have a sigma of 2.75 ps (1.75 to 3.55 ps a spacing, from the
tables that the runs wrote). The buffers add 26.42 to 78.82 ps worst a sample
and carry almost all of the phase error, whose sigma over the 160 spacings is
29.47 ps.

Spread over the samples
-----------------------

tools/phases_spread.py reads the logs (command.log) of a finished ``signoff
sim ... phases --samples N`` or ``signoff run`` folder
(spec/phases/CORNER_sample_N) and prints the mean, standard deviation (n - 1)
and extremes of each spacing error, and the worst error of each sample with
its spacing, its ring and buffer errors and its operating point::

    python3 tools/phases_spread.py build/signoff/phases-tt-20-samples --samples 20

It stops with status 1 when a sample's log is missing, when a figure is not
found, or when a sample's spacing_error_ps is not the largest of its printed
spacing errors. It judges nothing and gates nothing.
