CPU time of the benches
=======================

CI runs every bench at every corner through ``signoff run``, and every [[fault]] reruns its row. The table gives
the CPU minutes of one run of each bench as measured by the block runs named in each block's document
(``signoff sim signoff/gonlane.toml BENCH --corner CORNER -j 1``, timed by ``/usr/bin/time`` or by the bench's own
count, on a machine shared with four to six other simulations, so the figures are high by up to about 15 %). The
whole CI run's own time is given at the end.

.. list-table::
   :header-rows: 1

   * - bench
     - tt_27C_1v80
     - ss_125C_1v71
     - ff_n40C_1v89
     - runs in CI
     - CPU minutes in CI
   * - ring
     - 7.7
     - 1.8
     - 3.3
     - one a corner (the 2 us drift run at tt alone)
     - 12.8
   * - pump
     - 2.9
     - 2.9
     - 3.1
     - one a corner and 10 mismatch samples at tt (1.6 each)
     - 24.6
   * - pump_match
     - 0.2 with its 10 samples
     -
     -
     - tt and its samples
     - 0.2
   * - mmd
     - 3.6
     - 3.5
     - 4.3
     - one a corner
     - 11.3
   * - bias, lpf, lpf_vref
     - 0.4
     - 0.4
     - 0.8
     - one a corner each
     - 1.6
   * - model
     - 8.0
     - 4.5
     - 10.4
     - one a corner
     - 23.0
   * - logic
     - 5.4
     -
     -
     - tt alone
     - 5.4
   * - reset
     - under 0.5
     -
     -
     - tt alone
     - 0.5
   * - settle
     - 5.7
     - 5.8
     - 6.9
     - one a corner
     - 18.4
   * - loop
     - 16.9
     - 5.4
     - 8.3
     - one a corner (the whole run at tt)
     - 30.6
   * - faults
     - logic_monitor_window 5.4
     - circuit_bias_startup 0.1 a corner
     - circuit_model_cpi_source_length 0.2
     - the logic bench once, bias and pump_match at every corner
     - 5.9

The benches together take about 134 CPU minutes by this table, under the 150 that keep CI within 90 minutes on a
two-core machine. The whole loop at tt (about 17 minutes alone) sets the wall time on eight cores.

The whole CI run of commit 21c45c7 (``bash .ci/run`` on a clean clone with an empty HOME, eight cores, shared with
two long loop runs outside CI) took 32 min 41 s of wall time and 123 CPU minutes (121.4 user, 1.9 system), of which
the tests took 1 min 57 s. Its ``signoff run`` took 25.7 minutes for the rows and 4.8 for the three faults, and ended
SIGNOFF OPEN with every failure on the pending list. doc/results.md holds its table. At 123 CPU minutes a two-core
machine needs a little over an hour.
