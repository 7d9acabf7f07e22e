Ring at corner crossings
========================

The ring is run at five crossings of process, temperature and supply outside
the sign-off corners, from a configuration of its own that CI does not run
(``signoff sim signoff/crossings/ring.toml ring --corner NAME -j 1``, schematic
with wire estimates, commit 8cb0be6). Its quick case measures band 0 and band 15
at vint = 0.4 V, vdda/2 and vdda - 0.4 V with vprop at vdda/2, band 15 with both
controls at vdda, and the start-up case from a 200 ns supply ramp in band 15.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Lowest (MHz)
     - Highest (MHz)
     - Top at the rails (MHz)
     - Start-up (ns)
   * - ss, -40 C, 1.71 V, res and cap high
     - 191.2
     - 797.5
     - 897.2
     - 197.6
   * - ff, 125 C, 1.71 V, res and cap low
     - 437.0
     - 1375.0
     - 1527.7
     - 197.7
   * - ss, 125 C, 1.71 V, res and cap low
     - 290.1
     - 924.5
     - 1035.6
     - 197.3
   * - ff, -40 C, 1.89 V, res and cap high
     - 417.6
     - 1723.3
     - 1881.5
     - 198.3
   * - ff, 125 C, 1.89 V, res and cap low
     - 543.6
     - 1701.9
     - 1860.6
     - 197.7

The ring starts at every crossing and reaches below 600 MHz at every one. The
last crossing is also a row of the sign-off configuration (range_low_ff_hot,
range_high_ff_hot and band_overlap_ff_hot, from the whole ring bench at
ff_n40C_1v89 and 125 C), where the overlap is measured as well.

At ss, -40 C and 1.71 V band 15 stops at 797.5 MHz, 0.3 % short of 800 MHz,
so range_high fails there (failure note "Ring top at slow and cold"). It is a
listed miss, not mended yet. The overlap of the bands is not measured at the
other crossings, since the quick case does not sweep the inner bands.

The highest top at the crossings, 1881.5 MHz at ff, -40 C, 1.89 V with res and
cap high, lies below the 1885.6 MHz of ff_n40C_1v89 itself, so the divider's
check at 1.1 times the sign-off top also covers the crossings.
