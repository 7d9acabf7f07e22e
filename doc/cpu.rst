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
     - one a corner and 10 mismatch samples at tt, each read at the balance point (section Pump mismatch
       samples, about 0.8 each)
     - about 17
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

The pump row was cut as described below, and the other rows are as measured before. The pump's ten samples take
about 8 CPU minutes in place of 16 by this table's rate, so the benches together come to about 126 CPU minutes.

Pump mismatch samples
---------------------

A mismatch sample reads its reference spur at cp_i's balance point, where the integer loop settles, in place of
the 2.5 us integer loop that the nominal run keeps. In one 500 ns run the divider follows a servo on cp_i's own
charge, and the ripple of vprop and vint is read over the last 20 of 50 cycles (Pump sample spur read before the
loop settled, in the failure notes). The row ref_spur_mismatch still reads pump.ref_spur_dbc over the ten samples.

The bench's ``--compare`` option runs the integer loop for a given time beside the balance point. Both readings
were taken at tt_27C_1v80 on commit ef67593 for the nominal run and samples 1 and 2, with the loop run for 6 us,
long enough to settle (commands below). The 2.5 us readings are those of the run of commit 3e31966.

.. list-table::
   :header-rows: 1

   * - Run
     - Loop at 2.5 us (dBc, ps)
     - Loop at 6 us (dBc, ps)
     - Balance point (dBc, ps)
   * - nominal
     - -99.9 at 35.2
     - -117.1 at 49.3
     - -113.7 at 48.0
   * - sample 1
     - -96.2 at 83.4
     - -87.2 at 124.6
     - -87.4 at 123.0
   * - sample 2
     - -85.7 at 175.6
     - -82.8 at 212.7
     - -82.5 at 220.4

In both samples the readings agree within 0.4 dB, and in sample 2 the loop's offset was still 8 ps short of the
balance point at 6 us. The nominal spur lies in a deep null about 80 dB below the limit, where the 1.3 ps between
the two offsets moves the figure by a few dB (about 2 dB a picosecond near 48 ps, by the 6 us run in the Phase
detector and charge pumps document, section Run time), and the balance point reads the higher figure. The 2.5 us
loop read 9 dB low in sample 1 and 3 dB low in sample 2, because their offsets were still moving.

.. code-block:: sh

   python3 -c "from pathlib import Path; from tools.sweep import long_config; \
       long_config(Path('signoff/gonlane.toml'), 'pump', '--compare 6e-6', 60, Path('build/compare/gonlane.toml'))"
   signoff sim build/compare/gonlane.toml pump --corner tt_27C_1v80 --samples 2 -j 1 \
       --out build/signoff/pump-tt-ef67593-compare-6us

Build and settling run
----------------------

``make`` builds the netlists, the layout and the co-simulated logic, then runs the settling bench at tt_27C_1v80
(``signoff sim signoff/gonlane.toml settle --corner tt_27C_1v80``). signoff keeps a bench's output in its run
folder, so the Makefile follows that log, and the ngspice runner writes one line for every 5 % of each run's
simulated time, with the run's name. A transient that stores points only from a late start (``tstart``) shows
its progress from there.

On a fresh clone of commit 0c5965c with an empty HOME, ``taskset -c 0 make`` took 9 min 34 s of wall time and
9.5 CPU minutes on one core of the loaded machine (settling bench 9.2 CPU minutes, lock_typical 68.3 ps), with 306
lines of output, 178 of them progress lines.

Measured cuts
-------------

The pump bench was run at tt_27C_1v80 with its ten samples on commit 3e31966 and on commit ef67593, one after
the other on one core of the shared machine, with seven other workers' simulations on the other cores:

.. code-block:: sh

   /usr/bin/time -v signoff sim signoff/gonlane.toml pump --corner tt_27C_1v80 -j 1 \
       --out build/signoff/pump-tt-COMMIT-samples

.. list-table::
   :header-rows: 1

   * - Commit
     - CPU minutes
     - Wall time
     - ref_spur_dbc, nominal
     - ref_spur_dbc over the samples
   * - 3e31966 (loop at 2.5 us in every sample)
     - 34.7
     - 47 min 15 s
     - -99.9
     - -107.4 to -83.3 (sample 5)
   * - ef67593 (balance point in every sample)
     - 22.1
     - 34 min 5 s
     - -99.9
     - -106.4 to -82.5 (sample 2)

On that machine the bench takes about 1.8 times the CPU of the table above (a sample of 3e31966 took about
2.8 minutes against 1.6). A sample now takes about 1.3 minutes there, of which the ring gain run is about half and the
servo run about 0.5. The nominal run is unchanged apart from the order of its deck's lines, and its spur moved
by 0.01 dB. The sample figures differ where the 2.5 us loop read before settling (section Pump mismatch samples).

No simulated time that no figure reads was found in the ring and mmd benches. The ring's 2 us start-up run at tt
is read over its whole length (start_ns judges every window and drift_ppm the two ends), and its band sweeps read
windows of two cycles after two cycles of settling. The mmd bench counts every output cycle of its three sequence
runs for wrong ratios and glitches, and the warm-up and the closing cycles are what the count needs at each end.
In the pump's nominal run the ramp deck holds 3 us between the end of its supply ramp and its read, and the replay
starts its detector 50 ns after the preset's release. Both could be shorter, but neither cut was measured. A
two-point sweep (the ends of each band) in the ring's range mode would cut that mode by about a third, since the
range reads only the ends, and it too was not measured at every corner in time, so the range mode keeps its three
points.

Time-outs
---------

signoff's time-out (``minutes``) is wall time, so every bench's is at least three times its CPU minutes at its
slowest corner in the table above. The pump's takes the loaded machine's figure (about 9 minutes for its
nominal run at tt), and the ring's allows the same load on its 7.7 minutes at tt. The loop keeps its 110.

.. list-table::
   :header-rows: 1

   * - Bench
     - minutes
   * - ring, pump, settle
     - 30
   * - mmd, logic
     - 20
   * - phases
     - 10
   * - model
     - 40
   * - loop
     - 110
   * - pump_match, bias, lpf, lpf_vref, reset
     - 5
   * - ring (signoff/ring8.toml)
     - 20

Whole CI runs
-------------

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

The whole CI run of commit 9f4032c (``taskset -c 0,1 bash .ci/run`` on a clean clone with an empty HOME, two
cores, while ``make sweep`` ran on three other cores of the machine) took 111.5 minutes of wall time and 201 CPU
minutes (198.1 user, 2.9 system). The tests (598 passed, 2 expected failures) took 6 min 41 s. The rows of
signoff/gonlane.toml took 87.1 minutes and its three faults 8.7 minutes, and both configurations ended SIGNOFF
OPEN. This is under CI's 120 minutes but over the 90 minutes and 150 CPU minutes that leave room for the logic
flow, which is listed in signoff/pending (ci_cpu_budget).
