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
diodes (M5, M6) and a cross-coupled PMOS pair (M3, M4) of half their width.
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
at vint = 0.4 V, vdda/2 and vdda - 0.4 V with vprop at vdda/2, and reads the
top with band 15 and both controls at vdda.

.. list-table::
   :header-rows: 1

   * - Corner
     - Lowest (MHz)
     - Highest (MHz)
     - Least overlap in 600 to 800 MHz
     - Top at the rails (MHz)
     - Band nearest 700 MHz at vdda/2
   * - tt_27C_1v80
     - 325.9
     - 1180.8
     - 7.16 %
     - 1299.4
     - 11 (695.9 MHz)
   * - ss_125C_1v71
     - 232.4
     - 934.7
     - 3.34 %
     - 1040.5
     - 14 (733.3 MHz)
   * - ff_n40C_1v89
     - 559.7
     - 1811.8
     - 11.48 %
     - 1969.7
     - 3 (684.4 MHz)

At ss_125C_1v71 the least overlap is that of bands 14 and 15 (3.3 % at 788 to
815 MHz), which now lies inside the judged span. In the ring bench's run of the
floating-plate design at that corner, that junction overlapped by 1.4 % just
outside the span, and the least overlap inside it was 4.38 %. The same run gave
946 MHz as the highest frequency and 556 MHz as the lowest at ff_n40C_1v89, so
the plate short costs 1.2 % at the top at ss and 0.7 % at the bottom at ff.

Tuning curve
------------

The bench measures the band nearest 700 MHz at vdda/2 on a 50 mV grid up to
vdda/2 + 0.1 V and a 100 mV grid above, with K_P from +-50 mV steps of vprop
every 0.25 V, all in one transient. tools/ringmeas.py gives K_I and the lock
voltage from the shape-preserving cubic through the points (model.curve), so a
lock voltage is placed well within 10 mV. In band 11 at tt_27C_1v80 the curve
is:

.. list-table::
   :header-rows: 1

   * - vint (V)
     - f (MHz)
     - K_I (MHz/V)
     - K_P (MHz/V)
   * - 0.40
     - 652.1
     - 0.0
     - 201.4
   * - 0.50
     - 652.2
     - 2.8
     - 200.9
   * - 0.60
     - 653.2
     - 20.5
     - 200.5
   * - 0.70
     - 658.9
     - 97.7
     - 194.7
   * - 0.80
     - 674.5
     - 193.1
     - 183.7
   * - 0.90
     - 695.9
     - 217.7
     - 172.7
   * - 1.00
     - 717.0
     - 196.8
     - 157.4
   * - 1.10
     - 735.6
     - 171.2
     - 142.2
   * - 1.20
     - 751.5
     - 145.8
     - 129.7
   * - 1.30
     - 765.0
     - 124.2
     - 120.1
   * - 1.40
     - 776.5
     - 105.2
     - 110.4

Below about 0.65 V the vint device is in weak inversion and the band barely
tunes, so the lower third of the control range is of little use. K_I stays
within a factor of 1.5 from 0.75 to 1.20 V at tt, from 0.72 to 1.13 V at
ss_125C_1v71 (band 14) and from 0.80 to 1.13 V at ff_n40C_1v89 (band 3), the
last two from full curves in trial runs of the bench. The design aim is a
control range over which K_I changes by less than 1.5 times, and today that
range is only 0.33 to 0.45 V wide. Widening it (source degeneration of M8, or a
longer vint device) is left to the recentring of the extracted ring. K_P falls
from 201 to 110 MHz/V over the control range, because the vint device takes a
growing share of the tail current.

Start-up and drift
------------------

The start-up case (benches/ring_start.sp) ramps vdda, the lane supply, both
controls (to vdda/2) and the band bits together in 200 ns from zero, with no
initial condition, in the band nearest 700 MHz. It reports the time from the
start of the ramp after which every 8-cycle window stays within 1 % of the
band's frequency from the sweep. The ring started at every corner, at 196.6 ns
(tt), 197.4 ns (ss) and 197.0 ns (ff), before the end of the ramp.

At the typical corner the same deck runs for 2 us, and the frequency of the
150 cycles after 0.5 us is compared with that of the last 150 cycles. Band 11
read 695.8006 MHz in both, a change of 0.03 ppm (row ring_drift, limit
100 ppm). The floating-plate ring had risen from 696.79 MHz at 0.3 us to
697.45 MHz at 2.85 us in the same band.

Bench
-----

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - cover_low_mhz, cover_high_mhz, overlap_min_pct
     - rows range_low, range_high, band_overlap
   * - top_mhz
     - band 15 with vint = vprop = vdda, the highest frequency the ring can reach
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
vdda/2 from +-50 mV steps instead of the whole curve, and runs the start-up case
for 300 ns. ngspice used 9.4 and 12.5 CPU minutes in two runs at tt_27C_1v80 (the 2 us
run about 4 of them), 4.9 at ss_125C_1v71 and 7.5 at ff_n40C_1v89, with other
jobs sharing the machine. The runs at ff take the longest, because the bands there
are fastest and a time step costs more. `python3 benches/ring.py quick` runs
only bands 0 and 15 and the start-up case in band 15, for corners outside the
sign-off set (see "Ring at corner crossings").
