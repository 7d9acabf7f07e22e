CPU time of the benches
=======================

CI runs every bench at every corner through ``signoff run``, and every [[fault]] reruns its row. The table gives
the CPU minutes of one run of each bench, as measured by the block runs named in each block's document
(``signoff sim signoff/gonlane.toml BENCH --corner CORNER -j 1`` on a machine shared with five to seven other
simulations, so the figures are high by up to about a third). The whole CI run's own time is given at the end.

.. list-table::
   :header-rows: 1

   * - bench
     - tt_27C_1v80
     - ss_125C_1v71
     - ff_n40C_1v89
     - runs in CI
     - CPU minutes in CI
   * - ring
     - 11.9
     - 4.9
     - 7.5
     - one a corner
     - 24.3
   * - pump
     - 6.1
     - 6.5
     - 7.1
     - one a corner and 10 mismatch samples at tt (about 4.7 each before the samples left out the supply-ramp and
       calibration cases)
     - up to 67
   * - pump_match
     - 0.2 with its 10 samples
     -
     -
     - tt and its samples
     - 0.2
   * - mmd
     - 6.5
     - 7.0
     - 7.3
     - one a corner
     - 20.8
   * - bias, lpf
     - 0.1
     - 0.1
     - 0.1
     - one a corner each
     - 0.4
   * - model
     - 15.4
     - 4.9
     - 18.8
     - one a corner
     - 39.1
   * - logic
     - 4.7
     -
     -
     - tt alone
     - 4.7
   * - reset
     - under 0.5
     -
     -
     - tt alone
     - 0.5
   * - settle
     - 7.9
     - 6.8
     - 10.3
     - one a corner
     - 25.0
   * - loop
     - 33.9
     - 7.2
     - 10.4
     - one a corner
     - 51.5
   * - faults
     - logic_monitor_window 4.7
     - circuit_bias_startup 0.1 a corner
     - circuit_model_cpi_source_length 0.2
     - the logic bench once, bias and pump_match at every corner
     - 5.2

The benches together take about 235 CPU minutes, over the 150 that keep CI within 90 minutes on a two-core
machine, so the budget stands in signoff/pending. The pump bench's mismatch samples, the model bench at tt and ff
and the whole loop at tt are the largest parts. On eight cores the whole loop at tt (about 34 minutes alone) sets
the wall time.

The whole CI run of commit 196d988 (``bash .ci/run`` on a clean clone with an empty HOME, eight cores, shared at
times with two single bench runs) took 62 min 17 s of wall time and 253 CPU minutes, of which the tests took 2 min 20 s.
doc/results.md holds its table.
