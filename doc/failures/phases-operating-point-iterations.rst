Skipped operating-point iterations in the phases bench
======================================================

What failed
-----------

The run of the whole load computes an operating point before the coarse probe
and again before the measuring run. In most samples plain Newton iteration
fails there after about 100 iterations, and ngspice falls back to dynamic gmin
stepping, which starts again from zero. With ``.options noopiter`` in that
deck (commit f2cf1dd) the run went straight to gmin stepping. On the deck of
sample 1 this gave the same table to the last digit with 4,562 Newton
iterations in place of 4,764 (4 %). In the 20-sample run (``signoff sim
signoff/gonlane.toml phases --corner tt_27C_1v80 --samples 20 -j 1 --out
build/signoff/phases-tt-20-samples-after``) 19 samples gave the same tables
and figures as the run of commit 8391890, but sample 16 moved.

.. list-table:: Sample 16
   :header-rows: 1

   * - Figure
     - Commit 8391890
     - Commit f2cf1dd
   * - spacing_error_ps
     - 44.545
     - 44.543
   * - buffer_error_ps
     - 41.416
     - 41.413
   * - frequency_mhz
     - 799.581
     - 799.603
   * - vint_v
     - 1.0625
     - 1.06261

Cause
-----

In sample 16 plain Newton iteration converged, so that sample never used gmin
stepping before. Gmin stepping from zero settled the divider's flip-flops in
another of their stable states, and the coarse probe read 799.007 MHz in place
of 799.031 MHz, which moved vint and the measuring run.

Fix
---

The option was taken out again (commit a55c27a). A 4 % cut in the iterations
of one of the two runs is too small to show in CPU time on the shared machine,
and not worth a change of figures in some samples.
