Ring at corner crossings
========================

The ring was run once at four crossings outside the sign-off corners, with a
configuration of its own in the build folder (signoff sim, bench ring,
`python3 benches/ring.py quick`, schematic of commit 707f47f). The quick case measures band 0 and
band 15 at vint = 0.4 V, vdda/2 and vdda - 0.4 V with vprop at vdda/2, band 15
with both controls at vdda, and the start-up case from a 200 ns supply ramp in
band 15. These runs are not part of CI.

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

The ring starts at every crossing and reaches below 600 MHz at every one. At
ss, -40 C and 1.71 V it does not reach 800 MHz, even with both controls at the
rail, so range_high fails there (failure note "Ring top at slow and cold").
That is not mended yet, because the fix belongs to the recentring of the ring
for its extracted layout. The overlap of the bands was not measured at the
crossings, since the quick case does not sweep the inner bands.

The highest top at the crossings, 1965.1 MHz at ff, -40 C, 1.89 V with res
and cap high, is close to the 1969.7 MHz of ff_n40C_1v89 itself, so a divider
check at 1.1 times the sign-off top also covers the crossings.
