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
   * - phases
     - 0.3 to 0.6 a sample
     -
     -
     - 20 mismatch samples at tt, each with its own band and vint search (12.4 minutes of ngspice analysis in
       CI, about 5.5 alone)
     - 12.4
   * - ring8.toml (drawn ring)
     - range mode and drc, lvs, pex
     -
     -
     - the range sweep on the extracted ring at every corner, DRC, LVS and extraction, and the layout fault
     - about 8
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

The whole CI run of commit 1e48ad9 (the same benches with the phases bench and the drawn ring's own configuration
added, clean clone, empty HOME, eight cores, nothing else running) took 45 min 15 s of wall time and 184 CPU minutes
(181.2 user, 2.7 system), of which the tests took 2 min 33 s. Its ``signoff run`` of signoff/gonlane.toml took
33.1 minutes for the rows and 5.3 for the faults, and that of signoff/ring8.toml about 4 minutes for the range
row. Both ended SIGNOFF OPEN. The whole loop at tt took 28.7 minutes of ngspice analysis against 21.0 in the run of
21c45c7, with the same deck and circuits, and the phases bench 12.4 minutes, more than twice its time alone. This
run is over the 150 CPU minutes that the table aims at, which is listed in signoff/pending (ci_cpu_budget).

