Coarser time step in the ring's start-up run
============================================

What failed
-----------

The 2 us start-up and drift run is about 6 of the ring bench's 8.5 CPU minutes
at tt_27C_1v80, and it is bound by its maximum step, a fiftieth of a cycle of
band 11. A larger maximum step was tried on the same deck for 300 ns at that
corner, with the default tolerances:

.. list-table:: 300 ns of benches/ring_start.sp in band 11 at tt_27C_1v80
   :header-rows: 1

   * - Steps a cycle
     - Time points
     - CPU seconds
     - Last 50 cycles (MHz)
     - start_ns
   * - 50
     - 10452
     - 50.6
     - 695.7241
     - 198.1
   * - 40
     - 8383
     - 48.0
     - 695.5074
     - 198.1
   * - 33
     - 7374
     - 57.5
     - 695.2423
     - 198.1

Cause
-----

Below 50 steps a cycle the step is no longer set by the maximum alone. The
truncation error control rejects steps and Newton needs more iterations at
each edge, so 20 % fewer time points saved only 5 % of the CPU at 40 steps a
cycle, and 33 steps a cycle cost more than 50. At 40 steps a cycle the ring
also reads 310 ppm slower. That offset would cancel in drift_ppm, but a
2 us run to check the figure was not made for a saving of 5 %.

Fix
---

The start-up run keeps 50 steps a cycle. The trials ran the deck that the
ring bench of commit 8391890 wrote at tt_27C_1v80, with only its stop time and
its maximum step edited, so they are not part of any bench.
