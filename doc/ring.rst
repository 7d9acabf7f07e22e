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
diodes (M5, M6) and a cross-coupled PMOS pair (M3, M4) of half their width.
Three tail devices set the current: M7 with its gate on vdda, M8 on vint (the
integral path) and M9 on vprop (the proportional path). Every device of the
core is of the kit's low-threshold kind, which keeps the tail in saturation
at ss and -40 C (see the failure note "Ring top at slow and cold").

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
     - 13 / 0.35
   * - M3, M4
     - pfet_01v8_lvt
     - 6.5 / 0.35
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
plates of 3.45, 4.75, 6.7 and 9.45 um), one on each output. While a band bit
is low, an NMOS switch (1.2, 2.2, 4.4 and 9 um) ties the capacitor's bottom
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
of layout/ring8.tcl at 022c04b (Magic, capacitance only), which was drawn with
the stage sizes that preceded the ones above.

.. list-table::
   :header-rows: 1

   * - Net
     - Estimate (fF)
   * - ring nodes r0 to r7, to vss
     - 21.7 to 22.2
   * - between r(k) and r(k+4)
     - 8.1 to 8.3
   * - band switch nodes, bits 0 to 3
     - 4.1 to 4.7, 4.7 to 5.8, 6.1 to 7.2, 8.4 to 9.7
   * - phase lines ph0 to ph7
     - 5.2 to 5.3
   * - fvco
     - 5.6
   * - matching stubs match1 to match7 (not in the extraction)
     - 5

The extraction lists the switch nodes of stage 1 only, and ring8 gives every
stage the same figures, reaching the nodes inside the stages by their
hierarchical names (xstage1.swp0 and so on). The coupling between
complementary ring nodes is drawn between them, since they swing in opposite
directions. The drawn ring with the present devices is larger, so its wiring
is expected to come out above these figures.

Band plan
---------

The ring bench (benches/ring.py, signoff sim ring, schematic with the
estimates above) sweeps every band at vint = 0.4 V, vdda/2 and vdda - 0.4 V
with vprop at vdda/2. Each row below is from the bench at sizes of 2b92a1f.
The wide overlap is the least overlap of adjacent bands whose junction lies
within 570 to 840 MHz (design review row L12).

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
     - 314.4
     - 1230.4
     - 14.18 %
     - 14.18 %
     - 10 (680.8 MHz)
     - 9.3 mW
   * - ss_125C_1v71
     - 199.8
     - 862.5
     - 10.36 %
     - 10.36 %
     - 14 (696.1 MHz)
     - 6.1 mW
   * - ff_n40C_1v89
     - 529.5
     - 1854.3
     - 18.75 %
     - 15.55 %
     - 3 (702.5 MHz)
     - 14.5 mW

The power is that of ring8 with its 16 buffers at the middle control point.
Bands are 21 to 26 % wide and overlap by 10 to 21 %. The slow end of the
span is ss at 125 C, where band 15 ends 2.7 % above 840 MHz, and the fast end
is the ring's top at ff. The two cannot move apart, because a faster ring
raises both. The ring's top (band 15 with vint and vprop on vdda) read
1955.5 MHz at ff_n40C_1v89 (`python3 benches/ring.py quick`, build
configuration of its own), against the 1970 MHz at which the divider bench
last checked the divider. A drawn ring slower than these estimates will move
band 15's top at ss below 840 MHz before it moves the lowest band at ff above
570 MHz, which has 7 % of margin.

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
     - 586.7
     - 4.3
     - 312.2
   * - 0.50
     - 588.8
     - 42.1
     - 303.6
   * - 0.60
     - 599.4
     - 161.2
     - 295.1
   * - 0.70
     - 622.5
     - 280.7
     - 269.7
   * - 0.80
     - 653.1
     - 303.0
     - 227.4
   * - 0.90
     - 680.8
     - 243.5
     - 185.1
   * - 1.00
     - 702.4
     - 186.4
     - 159.9
   * - 1.10
     - 719.4
     - 151.1
     - 134.8
   * - 1.20
     - 733.0
     - 122.1
     - 116.4
   * - 1.30
     - 744.1
     - 100.6
     - 105.0
   * - 1.40
     - 753.3
     - 83.1
     - 93.5

The band runs at 700 MHz at vint = 0.987 V, where K_I is about 194 MHz/V and
K_P about 163 MHz/V, or 0.277 and 0.233 of the frequency per volt. The loop
filter and the gain calibration were designed for band 11 of the earlier ring
(K_I 215 MHz/V and K_P 171 MHz/V at 700 MHz, 0.307 and 0.244 per volt), so
the gains per MHz moved by -10 % and -5 %. At vdda/2 the bench read K_I and
K_P of 232.8 and 175.5 MHz/V at ss_125C_1v71 (band 14, 696.1 MHz) and 254.3
and 192.4 MHz/V at ff_n40C_1v89 (band 3, 702.5 MHz), between 0.25 and 0.36 of
the frequency per volt.

Below about 0.55 V the vint device is in weak inversion and the band barely
tunes. Above 0.8 V K_I falls again, as the tail loses headroom and the swing
grows with the current. K_I stays within a factor of 1.5 from 0.65 to 0.95 V
at tt, a range of 0.30 V, against 0.45 V (0.75 to 1.20 V) for the earlier
ring, so the design aim of a wider linear range is not met. Source degeneration and a
native vint device made it narrower (failure note "Source degeneration of the
vint device"). K_P falls from 312 to 94 MHz/V over the control range, because
the vint device takes a growing share of the tail current.

Start-up and drift
------------------

The start-up case (benches/ring_start.sp) ramps vdda, the lane supply, both
controls (to vdda/2) and the band bits together in 200 ns from zero, with no
initial condition, in the band nearest 700 MHz. It reports the time from the
start of the ramp after which every 8-cycle window stays within 1 % of the
band's frequency from the sweep. The time step is a fiftieth of a cycle at that
frequency. The ring started at every corner, at 196.5 ns (tt), 196.7 ns (ss)
and 196.3 ns (ff), before the end of the ramp.

At the typical corner the same deck runs for 2 us, and the frequency of the
150 cycles after 0.5 us is compared with that of the last 150 cycles. Band 10
read 680.3856 MHz and then 680.3867 MHz, a change of 1.66 ppm (row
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
     - This bench, sizes of 2b92a1f
   * - tt_27C_1v80
     - 9.4 and 12.5 (two runs)
     - 7.6 (by wall time, sweep 1.5, curve 0.5, start-up and drift 5.6)
     - 7.9
   * - ss_125C_1v71
     - 4.9
     - 1.8
     - 2.6
   * - ff_n40C_1v89
     - 7.5
     - 3.3
     - 3.8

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
