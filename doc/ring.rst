Ring oscillator
===============

The oscillator (ring8, spice/ring8.spice) is a ring of four differential
current-starved stages (ring_stage). The last stage feeds back crossed, so the
eight stage outputs are phases 45 degrees apart. Each ring node drives a phase
buffer (phase_buf): eight of them feed the lane samplers, a ninth on node 0
drives the divider (fvco), and seven matching buffers give every node the same
load. All cells are kit transistors and MIM capacitors in xschem/ring_stage.sch
and xschem/phase_buf.sch, with ideal capacitors as wire estimates in ring8.

Stage
-----

An NMOS pair (M1, M2) steers the tail current into a symmetric load of PMOS
diodes (M5, M6) and a cross-coupled PMOS pair (M3, M4) at 7/8 of their width.
The load's differential conductance is the diode's less the pair's, so the
swing depends more on the tail current than on the PMOS threshold. This keeps
the ring's spread over temperature inside the band bank: a pair at half the
diode ran 21 % faster at 125 C than at -40 C on fast transistors (failure note
"Ring bottom at fast and hot").
Three tail devices set the current: M7 with its gate on vdda, M8 on vint (the
integral path) and M9 on vprop (the proportional path), all at L = 0.5 um.

The band bank holds four binary-weighted pairs of MIM capacitors (plates of
1.555, 2.21, 3.127 and 4.43 um), one on each output. While a band bit is low,
an NMOS switch ties the capacitor's bottom plate to vss. While the bit is high,
a minimum PMOS shorts the capacitor to its ring node, so a switched-out
capacitor never has a floating bottom plate. The bottom plate then swings with
the ring node, and the switch's junction stays reverse biased (failure note
"Floating bottom plates of the band capacitors").

Ports
-----

.. list-table:: ring8
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - vdda, vss
     - supply
     - analog supply and ground
   * - vint
     - input
     - integral control from C_I, 0.4 V to vdda - 0.4 V in lock
   * - vprop
     - input
     - proportional control from R_P and C_P
   * - b0 to b3
     - input
     - band code, b0 the LSB, a higher code runs faster
   * - ph0 to ph7
     - output
     - phases to the lane samplers, ph(k) lags ph(k-1) by 45 degrees
   * - fvco
     - output
     - buffered node 0 for the divider

Band plan
---------

The ring bench (benches/ring.py, signoff sim ring, schematic) sweeps every band
at vint = 0.4 V, vdda/2 and vdda - 0.4 V with vprop at vdda/2. Each row below is
from the bench at commit 8cb0be6 (``signoff sim signoff/gonlane.toml ring
--corner CORNER -j 1``). The run at ff_n40C_1v89 also runs the bench at 125 C
for the rows range_low_ff_hot, range_high_ff_hot and band_overlap_ff_hot, where
the ring runs fastest at fixed controls.

.. list-table::
   :header-rows: 1

   * - Corner
     - Lowest (MHz)
     - Highest (MHz)
     - Least overlap in 600 to 800 MHz
     - Band nearest 700 MHz at vdda/2
   * - tt_27C_1v80
     - 328.2
     - 1191.1
     - 8.34 %
     - 11 (695.9 MHz)
   * - ss_125C_1v71
     - 227.9
     - 921.4
     - 3.81 %
     - 14 (715.6 MHz)
   * - ff_n40C_1v89
     - 530.8
     - 1726.4
     - 12.32 %
     - 5 (715.6 MHz)
   * - ff_n40C_1v89 at 125 C
     - 543.4
     - 1701.1
     - 12.74 %
     - 4 (709.7 MHz)

Every band is 17 to 20 % wide. At ss_125C_1v71 the least overlap is that of
bands 14 and 15 (band 15 starts at 773.9 MHz and band 14 ends at 803.9 MHz).

The ring's top, band 15 with vint and vprop both on vdda, is measured by the
divider bench, which needs it for its own run at 1.1 times the top and has the
divider on fvco as its load. Its ring_top_mhz read 1318.2 MHz at tt_27C_1v80,
1032.4 MHz at ss_125C_1v71 and 1885.6 MHz at ff_n40C_1v89 (``signoff sim
signoff/gonlane.toml mmd --corner CORNER -j 1``, commit 8cb0be6). The highest
top of the crossings, 1881.5 MHz at ff, -40 C, 1.89 V with high passives (the
Ring at corner crossings document), lies below it.

Tuning curve
------------

The bench measures the band nearest 700 MHz at vdda/2 on a 50 mV grid up to
vdda/2 + 0.1 V and a 100 mV grid above, with K_P from +-50 mV steps of vprop
every 0.25 V. The sweep has already measured the band at 0.4 V, vdda/2 and
vdda - 0.4 V, so one transient at the sweep's time step adds the other 24
points. tools/ringmeas.py gives K_I and the lock voltage from the
shape-preserving cubic through the points (model.curve), so a lock voltage is
placed well within 10 mV. In band 11 at tt_27C_1v80 (commit 8cb0be6) the curve is:

.. list-table::
   :header-rows: 1

   * - vint (V)
     - f (MHz)
     - K_I (MHz/V)
     - K_P (MHz/V)
   * - 0.40
     - 655.6
     - 3.4
     - 194.4
   * - 0.50
     - 655.8
     - 2.4
     - 193.7
   * - 0.60
     - 656.7
     - 16.2
     - 192.9
   * - 0.70
     - 661.6
     - 84.2
     - 189.2
   * - 0.80
     - 675.3
     - 176.6
     - 182.5
   * - 0.90
     - 695.9
     - 221.5
     - 175.8
   * - 1.00
     - 718.4
     - 218.8
     - 161.8
   * - 1.10
     - 739.7
     - 195.4
     - 147.9
   * - 1.20
     - 757.8
     - 167.1
     - 135.9
   * - 1.30
     - 773.3
     - 140.8
     - 125.8
   * - 1.40
     - 786.2
     - 115.3
     - 115.7

Below about 0.65 V the vint device is in weak inversion and the band barely
tunes, so the lower third of the control range is of little use. K_I stays
within a factor of 1.5 from 0.80 to 1.20 V at tt. The design aim is a control
range over which K_I changes by less than 1.5 times, and today that range is
only 0.4 V wide. Widening it (source degeneration of M8, or a longer vint
device) is left to the recentring of the extracted ring. K_P falls from 194 to
116 MHz/V over the control range, because the vint device takes a growing share
of the tail current.

Start-up and drift
------------------

The start-up case (benches/ring_start.sp) ramps vdda, the lane supply, both
controls (to vdda/2) and the band bits together in 200 ns from zero, with no
initial condition, in the band nearest 700 MHz. It reports the time from the
start of the ramp after which every 8-cycle window stays within 1 % of the
band's frequency from the sweep. The time step is a fiftieth of a cycle at that
frequency. The ring started at every corner, at 197.4 ns (tt), 197.2 ns (ss)
and 197.8 ns (ff), before the end of the ramp.

At the typical corner the same deck runs for 2 us, and the frequency of the
150 cycles after 0.5 us is compared with that of the last 150 cycles. Band 11
read 695.4917 MHz and then 695.4916 MHz, a change of 0.09 ppm (row ring_drift,
limit 100 ppm). The floating-plate ring had risen from 696.79 MHz at 0.3 us to
697.45 MHz at 2.85 us in the same band.

Drawn ring
----------

ring8 is drawn in Magic (see the Layout of ring8 document) and passes DRC and
LVS in its own configuration, signoff/ring8.toml. Its extracted netlist runs
far slower than this schematic. The block's own row ring8_range (at least 4 %
overlap of adjacent bands over 570 to 840 MHz) read -34.93 % at tt_27C_1v80
(260.9 to 546.6 MHz), -50.05 % at ss_125C_1v71 (184.2 to 419.5 MHz) and
-5.14 % at ff_n40C_1v89 (414.7 to 796.8 MHz), on the layout of commit 8cb0be6
(``signoff sim signoff/ring8.toml ring --corner CORNER -j 1``). At the top band
the extracted ring runs at 0.46 of the schematic at every corner,
because each ring node carries about 30 fF of wiring and extracted plate charge
of its band capacitors, more than the node's whole device load at that band.
The loop's benches therefore still simulate the schematic with its wire
estimates, and the rows of the drawn ring are listed in signoff/pending.

A resize for the drawn wiring was built and run at commits 2b92a1f to 314f32a,
and commit 517ef82 took it out of the product, because it does not yet keep the
loop's rows. It puts the pair, the loads and the tail on low-threshold devices
at about three times the current, with band capacitors three times larger
(stage of commit 91a7a66), a second floorplan, and differential phase buffers
(commit ea8a04a). On the schematic with the wire estimates of its own
extraction (about 62 fF on each ring node, ``signoff sim signoff/gonlane.toml
ring --corner CORNER`` at commit 4384c93) it covered 326.0 to 1369.0 MHz at
tt_27C_1v80 (wide overlap 9.82 %) and 199.9 to 943.8 MHz at ss_125C_1v71
(6.20 %), drew 9.5 mW in ring8 at tt, and reached 838.0 MHz at ss, -40 C, 1.71 V
(crossing run of the same commit, in its document Ring at corner crossings). The model bench at tt, in a run whose
circuits are not in the repository, estimated 8.45 ps of jitter (ring line 4.04 ps). It
failed on three counts, each in its failure note:

- The bands grew to 21 to 26 % of their frequency, so a lock point can lie far
  from vdda/2, where K_P is lower than at the calibration's voltage.
  bandwidth_low fell to 0.611 MHz at tt (band 9 locked at vint = 1.17 V),
  against 0.7 MHz.
- The ring's top at ff_n40C_1v89 rose to 2213 MHz with the single-ended
  buffers, above the 1970 MHz at which the divider was checked, and those
  buffers did not follow the smaller swing in band 15 at ff (failure note
  "Phase buffers behind the small ring swing at ff"). With the differential
  buffers the divider bench met divider_top at tt and ff, but the ring's top
  at ss fell 11.7 % (833.5 MHz), under the wide span.
- K_I per MHz at the typical lock point rose 30 % over the loop's design.

The next ring must keep its bands near 11 % (more band bits, or a finer bank
over a narrower control range) or calibrate the gain at the lock voltage, so
that the loop's bandwidth holds over a band, and must carry about 40 fF of
differential buffer input on every node.

Bench
-----

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - cover_low_mhz, cover_high_mhz, overlap_min_pct
     - rows range_low, range_high, band_overlap
   * - wide_overlap_pct
     - least overlap of adjacent bands over 570 to 840 MHz, at most zero where a
       gap is left or an end of that span is not reached (row ring8_range of the
       drawn block)
   * - curve_band, ki_mhz_per_v, kp_mhz_per_v
     - band nearest 700 MHz at vdda/2 and its gains there
   * - ki_linear_low_v, ki_linear_high_v
     - typical corner only, the widest vint range in which K_I stays within 1.5 times
   * - lock_700_v
     - typical corner only, vint at which that band runs at 700 MHz
   * - started, start_ns
     - start-up case, row ring_start
   * - drift_ppm
     - typical corner only, row ring_drift

The bench also writes ring_table.csv (every band) and, at the typical corner,
ring_curve.csv in its run folder. At the other corners it reads K_I and K_P at
vdda/2 from +-50 mV steps around the sweep's centre point instead of the whole
curve, and runs the start-up case for 300 ns. `python3 benches/ring.py quick`
runs only bands 0 and 15 and the start-up case in band 15, for corners outside
the sign-off set (see "Ring at corner crossings"). `python3 benches/ring.py range`
sweeps every band at vint = vdda - 0.4 V and 0.4 V only and prints the coverage
figures and wide_overlap_pct, for the drawn block's own configuration
(signoff/ring8.toml), where the lane samplers are not a listed cell and are
taken from build/lane_sampler.spice.

Run time
--------

The benches that need the ring's frequency at fixed controls (this one, the
model, closed-loop, settling, pump and logic benches) call the band run of
tools/ringmeas.py. It is one transient of one band, started from an
initial-condition imbalance, that holds each control point in turn. The
maximum step is a fiftieth of a cycle at the highest expected frequency, and
the runs are bound by it (1086 time points in 1064 maximum steps for band 11
at tt_27C_1v80), so their CPU time follows the simulated time. All lengths are
counted in cycles at the lowest expected frequency. The first point waits one
cycle for the start-up kick, and every point then settles for 2 cycles and is
read over a window of 6 cycles (2 in this bench's own sweep).

Band runs of 350 ns that held seven control points of the band nearest
700 MHz for 30 to 60 cycles each were made at every corner with a script that
is not in the repository. In them the first whole cycle after the kick was off
by up to 0.45 % (ff_n40C_1v89), and the first cycle after a control step by up
to 0.7 %, but the next cycles were within the ring's numerical scatter. In
steady state the period changed by about 150 ppm from one cycle to the next,
as the steps fall differently on each edge, so the window length sets the
noise of a reading. tools/ring_windows.py measures one band with 8-cycle and
6-cycle windows, each with the maximum step as planned and 1 % longer, in a
three-point sweep and in the five gain points around vdda/2. Against the
8-cycle reading at the planned step, the largest change of the eight points
was:

.. list-table:: Largest change of a band run's readings in ppm (commit 98d8885, python3 tools/ring_windows.py FOLDER BAND VDD in the run folder of this bench)
   :header-rows: 1

   * - Corner (band)
     - 8 cycles, step 1 % longer
     - 6 cycles
     - 6 cycles, step 1 % longer
   * - tt_27C_1v80 (11)
     - 38.6
     - 19.0
     - 35.7
   * - ss_125C_1v71 (14)
     - 52.5
     - 32.5
     - 37.5
   * - ff_n40C_1v89 (3)
     - 26.6
     - 43.0
     - 42.1

A 6-cycle window therefore reads as close to the 8-cycle one as two 8-cycle
readings whose steps differ by 1 %. K_I and K_P at vdda/2 agreed within 0.3 %
in all four runs at every corner (K_P 172.4 to 172.7 MHz/V at tt, 188.5 to
189.0 at ss and 166.4 to 166.8 at ff), and the 1 % change of step alone moved
K_P by up to 0.23 %. The shorter windows and the start allowance of one cycle
instead of 3 ns cut a band run by about a fifth. For band 11 at tt the
schedule of a three-point run falls from 57.1 to 45.1 ns and that of the five
gain points from 88.9 to 70.4 ns.

In this bench each sweep point is read over 2 cycles, both at 0.85 times the
lowest frequency of the band above (600 MHz for band 15), and at least one
whole cycle must fall in the window. The time step is a fiftieth of a cycle at
1.1 times the highest frequency of the band above (2.0 GHz for band 15). The
tuning curve and the gains reuse the sweep's points of their band at the
sweep's time step. Against runs with 8-cycle windows, every frequency in
ring_table.csv agreed within 0.06 % at ss_125C_1v71 and within 0.03 % at the
other two corners, and overlap_min_pct read 7.17, 3.35 and 11.47 % against
7.16, 3.34 and 11.48 %. At tt_27C_1v80 the 17 points of the tuning curve agreed
within 0.16 MHz and K_I within 1.7 MHz/V, and lock_700_v read 0.9188 V in both.

The bench's own runs change little, because its sweep already reads 2-cycle
windows and the 2 us run is unchanged. The start allowance of one cycle takes
1 to 2 ns off each band's first point. The bench's figures at commit 8391890
and at commit eb096f9 (``signoff sim signoff/gonlane.toml ring --corner CORNER
-j 1``) were:

.. list-table:: Ring bench before and after the one-cycle start allowance
   :header-rows: 1

   * - Figure
     - tt, 8391890
     - tt, eb096f9
     - ss, 8391890
     - ss, eb096f9
     - ff, 8391890
     - ff, eb096f9
   * - cover_low_mhz
     - 325.9
     - 325.9
     - 232.4
     - 232.4
     - 559.7
     - 559.7
   * - cover_high_mhz
     - 1180.7
     - 1180.7
     - 934.6
     - 934.6
     - 1811.4
     - 1811.4
   * - overlap_min_pct
     - 7.17
     - 7.15
     - 3.35
     - 3.35
     - 11.47
     - 11.47
   * - ki_mhz_per_v
     - 217.6
     - 218.0
     - 238.0
     - 237.6
     - 209.3
     - 209.8
   * - kp_mhz_per_v
     - 173.1
     - 171.7
     - 188.7
     - 188.3
     - 166.1
     - 166.6
   * - start_ns
     - 196.6
     - 198.1
     - 197.4
     - 197.4
     - 197.0
     - 198.6
   * - Time points of the band runs
     - 26863
     - 26147
     - 19650
     - 19355
     - 21178
     - 19381
   * - CPU minutes
     - 8.56
     - 11.99
     - 2.86
     - 4.36
     - 4.26
     - 5.08

lock_700_v read 0.9188 V and drift_ppm 0.7 and 0.87 ppm at tt. Every frequency
in ring_table.csv stayed within 0.06 %, the scatter of 2-cycle windows. K_P at
tt moved by 1.4 MHz/V, less than the 3.5 MHz/V that a 0.05 % change of one of
its two readings 0.1 V apart would give. start_ns moved by about one
cycle at tt and ff, and a 300 ns run of the tt deck of commit 8391890 also read
198.1 ns, so one cycle is that figure's numerical resolution. The runs after
the change took more CPU although they computed 1.5 to 8.5 % fewer time
points, because the machine was more heavily loaded then. ngspice prints a
progress line about four times a CPU second, and the 2 us run, whose step
differed by 9 ppm, printed 1932 lines after the change against 1419 before.
A second run of commit 8391890 at tt under the later load gave the same
figures in 12.68 CPU minutes, so the bench's CPU did not change measurably.

The 2 us run at the typical corner is about 6 of the bench's 8.5 CPU minutes
there, and no part of it goes unread. start_ns judges every 8-cycle window
from the start, drift_ppm compares the 150 cycles after 0.5 us with the last
150, only v(ph0) is saved, and the run is bound by its maximum step of a
fiftieth of a cycle. A coarser step saved at most 5 % (failure note "Coarser
time step in the ring's start-up run"). drift_ppm read 0.031 ppm at an
earlier commit and 0.004 and 0.7 ppm in two runs whose steps differed by
26 ppm, so about 1 ppm is the figure's numerical floor.

The range mode of the drawn block reads only the ends of each band, so it
sweeps vint = vdda - 0.4 V and 0.4 V and leaves out vdda/2. On the extracted
ring of the layout as committed (make layout, then ``signoff sim
signoff/ring8.toml ring --corner CORNER -j 1``) its figures stayed within
0.1 MHz:

.. list-table:: Range mode on the extracted ring (CPU minutes of signoff sim, user and system)
   :header-rows: 1

   * - Corner
     - Three points a band (commit 8391890)
     - Band ends (commit 98d8885)
   * - tt_27C_1v80
     - 254.8 to 522.6 MHz, -37.79 %, 4.26 min
     - 254.8 to 522.6 MHz, -37.79 %, 3.85 min
   * - ss_125C_1v71
     - 185.2 to 412.5 MHz, -50.89 %, 2.76 min
     - 185.3 to 412.5 MHz, -50.89 %, 2.00 min
   * - ff_n40C_1v89
     - 424.8 to 793.7 MHz, -5.51 %, 6.00 min
     - 424.8 to 793.8 MHz, -5.51 %, 4.21 min

The three corners took 10.1 CPU minutes against 13.0. The cut is smaller than
the third of the simulated time that the middle point held, because band 15
is run first with windows sized for the schematic's 600 MHz. The extracted
ring's band 15 runs near 520 MHz at tt and 410 MHz at ss, so its window can
miss a whole cycle, and then the band is run again with windows twice as long.
That happened at tt and ss with the band ends and at ss with three points.
