Ring oscillator
===============

The oscillator (ring8, spice/ring8.spice) is a ring of four differential
current-starved stages (ring_stage). The last stage feeds back crossed, so the
eight stage outputs are phases 45 degrees apart. Each ring node drives a phase
buffer (phase_buf): eight of them feed the lane samplers, a ninth on node 0
drives the divider (fvco), and seven matching buffers give every node the same
load. All cells are kit transistors and MIM capacitors in xschem/ring_stage.sch
and xschem/phase_buf.sch. Until the drawn block is listed, ring8 carries
capacitors as wire estimates (the `cwire_` lines), whose values come from the
capacitance extraction of the drawn ring described under "Wire estimates".

Stage
-----

An NMOS pair (M1, M2) steers the tail current into a symmetric load of PMOS
diodes (M5, M6) and a cross-coupled PMOS pair (M3, M4) of about a quarter of
their width. Three tail devices set the current: M7 with its gate on vdda, M8
on vint (the integral path) and M9 on vprop (the proportional path).

Every device of the core is of the kit's low-threshold kind, which leaves the
tail more headroom at ss (failure note "Ring top at slow and cold"). The wide
diodes and the weak cross-coupled pair keep the swing small, which is what
buys speed against the drawn wiring (failure note "Ring against the drawn
ring-node wiring").

.. list-table:: Stage core
   :header-rows: 1

   * - Device
     - Kind
     - W / L (um)
   * - M1, M2
     - nfet_01v8_lvt
     - 13 / 0.15
   * - M5, M6
     - pfet_01v8_lvt
     - 20 / 0.35
   * - M3, M4
     - pfet_01v8_lvt
     - 5.5 / 0.35
   * - M7
     - nfet_01v8_lvt
     - 7.4 / 1
   * - M8
     - nfet_01v8_lvt
     - 19.5 / 1
   * - M9
     - nfet_01v8_lvt
     - 14.8 / 1

The band bank holds four binary-weighted pairs of MIM capacitors (square
plates of 4.2, 5.8, 8.2 and 11.5 um), one on each output. While a band bit
is low, an NMOS switch (1.8, 3.3, 6.6 and 13.5 um) ties the capacitor's bottom
plate to vss. While the bit is high, a minimum PMOS shorts the capacitor to
its ring node, so a switched-out capacitor never has a floating bottom plate.
The bottom plate then swings with the ring node, and the switch's junction
stays reverse biased (failure note "Floating bottom plates of the band
capacitors"). The switch node's wiring and junctions then sit on the ring
node, so each plate is sized for its binary step net of them.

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

Wire estimates
--------------

The estimates in spice/ring8.spice are taken from the capacitance extraction
of layout/ring8.tcl at 26e7e8b (Magic, capacitance only), which was drawn with
the present stage sizes (91a7a66).

.. list-table::
   :header-rows: 1

   * - Net
     - Extracted total (fF)
     - Estimate
   * - ring nodes r0 to r7
     - 61.5 to 62.0
     - 26.3 to 27.5 to vss, the rest as the couplings below
   * - between r(k) and r(k+4)
     - 8.85 to 9.03
     - drawn between the two nodes
   * - between a ring node and its own four switch nodes
     - 26.3 (r0), 25.5 (r4)
     - drawn between them, shared among the bits in proportion to the switch nodes' totals
   * - band switch nodes, bits 0 to 3
     - 8.3 to 9.0, 11.6 to 13.7, 17.7 to 19.9, 30.1 to 31.8
     - the total less the share above, to vss
   * - phase lines ph0 to ph7
     - 5.59 to 5.65
     - to vss
   * - fvco and the matching stubs match1 to match7
     - 7.53 to 7.63
     - to vss

A ring node's coupling to its own switch nodes is mostly the fringe between
the plates of its own MIM capacitors. It is shorted while a bit is high and
lies in parallel with the capacitor while the bit is low, so it is drawn
between the nodes rather than to vss. The extraction lists the switch nodes
of stage 1 only, and ring8 gives every stage the same figures, reaching the
nodes inside the stages by their hierarchical names (xstage1.swp0 and so on).
The coupling between complementary ring nodes is drawn between them, since
they swing in opposite directions.

Band plan
---------

The ring bench (benches/ring.py, signoff sim ring, schematic with the
estimates above) sweeps every band at vint = 0.4 V, vdda/2 and vdda - 0.4 V
with vprop at vdda/2. Each row below is from the bench at the sizes of
91a7a66 on the estimates of 26e7e8b. The wide overlap is the least overlap of
adjacent bands whose junction lies within 570 to 840 MHz (design review row
L12).

.. list-table::
   :header-rows: 1

   * - Corner
     - Lowest (MHz)
     - Highest (MHz)
     - Least overlap in 600 to 800 MHz
     - Wide overlap
     - Band nearest 700 MHz at vdda/2
     - ring8 power at that band
   * - tt_27C_1v80
     - 326.0
     - 1369.0
     - 9.82 %
     - 9.82 %
     - 10 (725.1 MHz)
     - 9.5 mW
   * - ss_125C_1v71
     - 199.9
     - 943.8
     - 6.20 %
     - 6.20 %
     - 13 (662.3 MHz)
     - 6.2 mW
   * - ff_n40C_1v89
     - failed
     - failed
     - failed
     - failed
     - not reached
     - not reached

The power is that of ring8 with its 16 buffers at the middle control point.
At tt and ss the bands are 19 to 23 % wide and overlap by 6 to 18 %, and
band 15 at ss ends 12 % above 840 MHz. At ff_n40C_1v89 the bench stopped in
band 15, where at vint = 0.4 V the ring ran at 1753 MHz but ph0 no longer
swung below mid-supply (failure note "Phase buffers behind the small ring
swing at ff"). The top at ff is above the 1970 MHz at which the divider was
last checked (see "Ring at corner crossings"), so the ring is now faster than
its band plan needs at every corner.

The sizes were chosen on the estimates of the extraction of 19303ce, which
put each ring node's coupling to its own switch nodes to vss. On those the
bench gave 327.2 to 1202.6 MHz at tt_27C_1v80, 200.7 to 829.3 MHz at
ss_125C_1v71 and 561.3 to 1848.2 MHz at ff_n40C_1v89, with wide overlaps of
10.03, -1.27 and 13.20 %, and a top of 1943.6 MHz at ff. The ring of 2b92a1f
(diodes of 13 um, cross-coupled pair of 6.5 um, plates of 3.45 to 9.45 um)
covered 314.4 to 1230.4, 199.8 to 862.5 and 529.5 to 1854.3 MHz on the
estimates of 022c04b.

Tuning curve
------------

The bench measures the band nearest 700 MHz at vdda/2 on a 50 mV grid up to
vdda/2 + 0.1 V and a 100 mV grid above, with K_P from +-50 mV steps of vprop
every 0.25 V. The sweep has already measured the band at 0.4 V, vdda/2 and
vdda - 0.4 V, so one transient at the sweep's time step adds the other 24
points. tools/ringmeas.py gives K_I and the lock voltage from the
shape-preserving cubic through the points (model.curve), so a lock voltage is
placed well within 10 mV. In band 10 at tt_27C_1v80 the curve is:

.. list-table::
   :header-rows: 1

   * - vint (V)
     - f (MHz)
     - K_I (MHz/V)
     - K_P (MHz/V)
   * - 0.40
     - 636.9
     - 0.0
     - 296.9
   * - 0.50
     - 639.1
     - 47.0
     - 284.9
   * - 0.60
     - 649.5
     - 160.7
     - 272.9
   * - 0.70
     - 672.3
     - 273.4
     - 242.5
   * - 0.80
     - 701.6
     - 276.3
     - 193.6
   * - 0.90
     - 725.1
     - 189.9
     - 144.8
   * - 1.00
     - 741.2
     - 137.4
     - 126.3
   * - 1.10
     - 753.9
     - 115.9
     - 107.8
   * - 1.20
     - 764.5
     - 96.9
     - 94.3
   * - 1.30
     - 773.4
     - 83.0
     - 85.7
   * - 1.40
     - 781.2
     - 72.3
     - 77.1

The band runs at 700 MHz at vint = 0.794 V, where K_I is about 279 MHz/V and
K_P about 196 MHz/V, or 0.40 and 0.28 of the frequency per volt. The loop
filter and the gain calibration were designed for band 11 of the earlier ring
(K_I 215 MHz/V and K_P 171 MHz/V at 700 MHz, 0.307 and 0.244 per volt), so
at this lock point K_I per MHz is 30 % higher, outside the 25 % that the
loop's design allows for, and K_P per MHz 15 % higher. At vdda/2 the bench
read K_I and K_P of 189.9 and 144.8 MHz/V at tt_27C_1v80 and 195.3 and
147.2 MHz/V at ss_125C_1v71 (band 13, 662.3 MHz), 0.26 to 0.30 and 0.20 to
0.22 of the frequency per volt. A lock point lower in a band sees more, up to
0.43 per volt for K_I near 0.75 V and 0.47 per volt for K_P at 0.4 V.

Below about 0.55 V the vint device is in weak inversion and the band barely
tunes. Above 0.75 V K_I falls again, as the tail loses headroom and the swing
grows with the current. K_I stays within a factor of 1.5 from 0.65 to 0.85 V
at tt, a range of 0.20 V, against 0.45 V (0.75 to 1.20 V) for the earlier
ring, so the design aim of a wider linear range is not met. Source
degeneration and a native vint device made it narrower (failure note "Source
degeneration of the vint device"). K_P falls from 297 to 77 MHz/V over the
control range, because the vint device takes a growing share of the tail
current.

Start-up and drift
------------------

The start-up case (benches/ring_start.sp) ramps vdda, the lane supply, both
controls (to vdda/2) and the band bits together in 200 ns from zero, with no
initial condition, in the band nearest 700 MHz. It reports the time from the
start of the ramp after which every 8-cycle window stays within 1 % of the
band's frequency from the sweep. The time step is a fiftieth of a cycle at that
frequency. The ring started at 195.5 ns (tt) and 196.6 ns (ss), before the end of the
ramp. At ff_n40C_1v89 the bench stopped before its start-up case.

At the typical corner the same deck runs for 2 us, and the frequency of the
150 cycles after 0.5 us is compared with that of the last 150 cycles. Band 10
read 724.6573 MHz and then 724.6574 MHz, a change of 0.13 ppm (row
ring_drift).

Bench
-----

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - cover_low_mhz, cover_high_mhz, overlap_min_pct
     - rows range_low, range_high, band_overlap
   * - wide_overlap_pct
     - least overlap of adjacent bands whose junction lies within 570 to 840 MHz, and at most zero where
       a gap is left or the bands do not reach both ends (then the shortfall in percent of that end)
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
the sign-off set (see "Ring at corner crossings").

`python3 benches/ring.py range` is the bench of the drawn block's own
configuration (signoff/ring8.toml, row ring8_range). It sweeps every band as
the full bench does and prints cover_low_mhz, cover_high_mhz and
wide_overlap_pct only. That configuration lists ring8 alone, so where the
netlist holds no lane_sampler the deck includes build/lane_sampler.spice, and
the bench fails if that file is missing.

Run time
--------

The CPU time of a transient grows with the number of cycles it simulates, so
the bench simulates no cycle that a figure does not read. Each sweep point
settles for 2 cycles and is read over a window of 2 cycles, both at 0.85 times
the lowest frequency of the band above (600 MHz for band 15), and at least one
whole cycle must fall in the window. Two cycles after a control step the period
is within about 0.02 % of its final value (band 11 at ss_125C_1v71), far inside
the rows' margins. The time step is a fiftieth of a cycle at 1.1 times the
highest frequency of the band above (2.0 GHz for band 15). The tuning curve and
the gains reuse the sweep's points of their band at the sweep's time step. The
ring's top is no longer read here, since the divider bench measures it with its
real load.

.. list-table:: CPU minutes of ngspice (signoff sim ring, schematic, machine shared with other simulations)
   :header-rows: 1

   * - Corner
     - 8-cycle windows, top read here
     - This bench
     - This bench, sizes of 91a7a66
   * - tt_27C_1v80
     - 9.4 and 12.5 (two runs)
     - 7.6 (by wall time, sweep 1.5, curve 0.5, start-up and drift 5.6)
     - 8.2
   * - ss_125C_1v71
     - 4.9
     - 1.8
     - 2.8
   * - ff_n40C_1v89
     - 7.5
     - 3.3
     - 3.7 (estimates of 19303ce)

The shorter windows move no row. Against the runs with 8-cycle windows, every
frequency in ring_table.csv agreed within 0.06 % at ss_125C_1v71 and within
0.03 % at the other two corners, and overlap_min_pct read 7.17, 3.35 and
11.47 % against 7.16, 3.34 and 11.48 %. At tt_27C_1v80 the 17 points of the
tuning curve agreed within 0.16 MHz and K_I within 1.7 MHz/V, and lock_700_v
read 0.9188 V in both.

The 2 us run at the typical corner is now about three quarters of the bench,
and its time step could not be relaxed. The start-up case used to take its step
from 1.1 times the band's frequency, and now takes 50 steps a cycle of the band
itself. Band 11 then reads about 0.01 % lower, the same in both windows, and
start_ns stayed at 196.6 ns. drift_ppm read 0.031 ppm before the change and
0.004 and 0.7 ppm in two runs after it, whose steps differed by 26 ppm, so
about 1 ppm is the figure's numerical floor. Trial runs of the same deck at
tt_27C_1v80 tried larger steps. With a maximum step of a tenth of a cycle and
trtol = 20, a 300 ns run needed 40 % of the Newton iterations, but in a 2 us
run the frequency of the 150-cycle windows wandered by 0.03 % and the drift
read 318 ppm. With a maximum step of a 25th of a cycle and the default
tolerances, a 300 ns run needed more iterations than at 50 steps a cycle.
