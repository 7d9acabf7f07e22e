Ring at corner crossings
========================

The ring is run at crossings outside the sign-off corners with a
configuration of its own in the build folder (signoff sim, bench ring,
`python3 benches/ring.py quick`, schematic with ring8's wire estimates). The quick case measures band 0 and
band 15 at vint = 0.4 V, vdda/2 and vdda - 0.4 V with vprop at vdda/2, band 15
with both controls at vdda, and the start-up case from a 200 ns supply ramp in
band 15. These runs are not part of CI.

Present ring
------------

The ring at the sizes of 2b92a1f, with the wire estimates from the
extraction of 022c04b, was run at ss, -40 C, 1.71 V with res and cap high,
the slow end that the recentring aimed at, and at ff_n40C_1v89 for the top.

.. list-table::
   :header-rows: 1

   * - Corner
     - Lowest (MHz)
     - Highest (MHz)
     - Top at the rails (MHz)
     - Start-up (ns)
   * - ss, -40 C, 1.71 V, res and cap high
     - 191.0
     - 855.0
     - 914.5
     - 197.2
   * - ff_n40C_1v89
     - 529.7
     - 1855.4
     - 1955.5
     - 197.1

Band 15 reaches 855 MHz at ss and -40 C with vint at vdda - 0.4 V, so that
crossing is no longer the slow end. The ring is now slower at ss_125C_1v71
(862.5 MHz in the ring bench), because the low-threshold tail runs at an
overdrive where the current falls with temperature. The other three
crossings were not rerun.

Earlier ring
------------

The ring before 2b92a1f (L = 0.5 um tail devices of the standard kind, plates
of 1.555 to 4.43 um, 5 fF wire estimates) was run once at four crossings.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Lowest (MHz)
     - Highest (MHz)
     - Top at the rails (MHz)
     - Start-up (ns)
     - CPU (s)
   * - ss, -40 C, 1.71 V, res and cap high
     - 164.2
     - 690.9
     - 773.4
     - 198.1
     - 82
   * - ff, 125 C, 1.71 V, res and cap low
     - 521.2
     - 1603.3
     - 1768.6
     - 197.3
     - 158
   * - ss, 125 C, 1.71 V, res and cap low
     - 295.8
     - 937.9
     - 1044.1
     - 197.9
     - 131
   * - ff, -40 C, 1.89 V, res and cap high
     - 440.5
     - 1807.3
     - 1965.1
     - 198.3
     - 161

The earlier ring started at every crossing and reached below 600 MHz at every
one. At ss, -40 C and 1.71 V it did not reach 800 MHz, even with both
controls at the rail (failure note "Ring top at slow and cold"). The overlap
of the bands was not measured at the crossings, since the quick case does not
sweep the inner bands. Its highest top at the crossings, 1965.1 MHz at ff,
-40 C, 1.89 V with res and cap high, was close to the 1969.7 MHz of
ff_n40C_1v89 itself.
