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

The ring at the sizes of 91a7a66, with the wire estimates from the
extraction of 26e7e8b, was run at ss, -40 C, 1.71 V with res and cap high,
the slow end that the recentring aimed at, and at ff_n40C_1v89 for the top.

.. list-table::
   :header-rows: 1

   * - Corner
     - Lowest (MHz)
     - Highest (MHz)
     - Top at the rails (MHz)
     - Start-up (ns)
   * - ss, -40 C, 1.71 V, res and cap high
     - 189.1
     - 838.0
     - 891.9
     - 198.1

Band 15 reaches 838.0 MHz at ss and -40 C with vint at vdda - 0.4 V. At
ff_n40C_1v89 the quick case failed in band 15 at vint = 0.4 V, where the
phase buffer no longer followed the ring (failure note "Phase buffers behind
the small ring swing at ff"). Its earlier windows read 2212.6 MHz with both
controls on the supply and 2104.6 MHz at vint = vdda - 0.4 V (the bench's
frequency measurement applied to the waveform that the failed run left), so
the top is above the 1970 MHz at which the divider was last checked.

On the estimates of the extraction of 19303ce, the same sizes gave 732.9 MHz
(780.9 MHz at the rails) at ss and -40 C, and a top of 1943.6 MHz at
ff_n40C_1v89. The ring of 2b92a1f, on the estimates of 022c04b, reached
855.0 MHz at ss and -40 C. The other three crossings were not rerun.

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
