CPU time of the benches
=======================

CI runs every bench at every corner through ``signoff run``, and every [[fault]] reruns its row. On two cores
``signoff run`` keeps two bench runs going at once, each on one thread, so the minutes from the first to the last
file that a run writes in its folder are close to its CPU minutes. tools/cpu_table.py prints those minutes for
every run folder at the end of .ci/run, and .ci/run times its build, its tests and each ``signoff run`` with
their children.

Minutes in CI
-------------

The table is what tools/cpu_table.py printed at the end of the whole CI run of commit 4e208d2
(``taskset -c 0,1 bash .ci/run`` on a clean clone with an empty HOME, nothing else running on the machine), copied
from that run's log. Samples are summed into their corner, and the runs at a row's own setting (the ring bench at
125 C for the range rows at ff, 125 C, 1.89 V, and the model bench at 125 C and 1.71 V for the loop rows at ff,
125 C, 1.71 V) have lines of their own.

.. list-table::
   :header-rows: 1

   * - configuration
     - bench
     - tt_27C_1v80
     - ss_125C_1v71
     - ff_n40C_1v89
     - total
   * - gonlane
     - bias
     - 0.0
     - 0.0
     - 0.0
     - 0.0
   * - gonlane
     - logic
     - 2.3
     - 
     - 
     - 2.3
   * - gonlane
     - loop
     - 2.9
     - 2.6
     - 4.4
     - 9.9
   * - gonlane
     - lpf
     - 0.0
     - 0.0
     - 0.0
     - 0.1
   * - gonlane
     - lpf_vref
     - 0.1
     - 0.1
     - 0.2
     - 0.4
   * - gonlane
     - mmd
     - 1.9
     - 1.6
     - 2.0
     - 5.5
   * - gonlane
     - model
     - 2.9
     - 1.2
     - 4.8
     - 8.9
   * - gonlane
     - model at temp 125 vdd 1.71
     - 
     - 
     - 2.6
     - 2.6
   * - gonlane
     - phases
     - 2.7 (20 samples)
     - 
     - 
     - 2.7
   * - gonlane
     - pump
     - 5.1 (10 samples)
     - 1.6
     - 1.7
     - 8.3
   * - gonlane
     - pump_match
     - 0.1 (10 samples)
     - 
     - 
     - 0.1
   * - gonlane
     - reset
     - 0.0
     - 
     - 
     - 0.0
   * - gonlane
     - ring
     - 3.8
     - 1.1
     - 1.7
     - 6.6
   * - gonlane
     - ring at temp 125
     - 
     - 
     - 1.2
     - 1.2
   * - gonlane
     - settle
     - 2.7
     - 2.4
     - 3.3
     - 8.4
   * - gonlane
     - fault circuit_bias_startup
     -
     -
     -
     - 0.0
   * - gonlane
     - fault circuit_model_cpi_source_length
     -
     -
     -
     - 3.1
   * - gonlane
     - fault logic_monitor_window
     -
     -
     -
     - 0.0
   * - ring8
     - ring
     - 1.0
     - 0.9
     - 1.6
     - 3.5
   * - ring8
     - fault layout_ring8_switch_drain
     -
     -
     -
     - 0.1
   * - all
     - benches and faults
     -
     -
     -
     - 63.9

The tests took 116.7 s of wall time (112.0 s user and 5.0 s system) and the build 7.6 s.


Cuts
----

Each cut keeps every case, corner, sample and band, and the figures of its bench within their numerical noise.
The runs that measured each one, before and after, are in the document named beside it.

.. list-table::
   :header-rows: 1

   * - cut
     - commit
     - measured
     - document, section
   * - the KLU solver in every deck's options
     - 8391890
     - ring at ss 4.72 to 3.0 CPU minutes, mmd at tt 5.3 to 4.4, with the same figures; the three noise decks of
       the model bench keep the default solver (cdbd6a5), because ngspice refuses .noise under KLU
     - failure note "Model noise runs under KLU"
   * - band runs read six-cycle windows after a one-cycle start allowance; the drawn ring's range mode runs the
       ends of each band alone
     - 98d8885
     - every band run about a fifth shorter; range mode 13.0 to 10.1 CPU minutes over three corners
     - Ring oscillator, Run time
   * - the model bench walks the bands on held-frequency runs, measures the ends of the control range in one
       band, and leaves out curve points that no lock point reads
     - c6f04aa, a17791e
     - ff 13.0 to 11.8, tt 10.2 to 8.1, ss 6.9 to 5.5 CPU minutes
     - Loop model, Run time
   * - the pump's ring gain run without its unread centre point, the replay without its DC hold
     - 75750c4
     - about one CPU minute over the bench, from Newton iteration counts
     - Phase detector and charge pumps, Run time
   * - the divider's decks save only the vectors they write, and the ring top run stops at 16 ns
     - e85bf16
     - early run 16 % and late run about a quarter fewer CPU seconds, with identical tables
     - Multi-modulus divider, Run time
   * - the settling run saves only the vectors its table writes
     - 3934b79
     - main run at tt 3.8 to 3.1 minutes, bench 8.3 to 7.4 CPU minutes, with the same figures
     - this section (``signoff sim signoff/gonlane.toml settle --corner tt_27C_1v80 -j 1``, before on 291b905)
   * - the loop bench's held run in place of its first alignment run where C_I is moved
     - 30f4821
     - 23 to 26 % fewer Newton iterations than the run it replaces, about 40 s at ff
     - Closed-loop bench, Run time
   * - the logic bench's ring windows of five cycles; the logic RTL tests simulate each testbench once
     - eed9ad4, 5bddaa2
     - logic bench 7.72 to 6.10 CPU minutes; tests/test_logic_rtl.py 305 to 206 CPU seconds
     - Logic testbench on the models, Run time

The phases bench was examined and kept as it was (Phase spacing bench, Run time). Cuts that were tried and did
not keep their figures, such as a narrowed curve in the loop bench, are failure notes.

Time-outs
---------

signoff's time-out (``minutes``) is wall time, so every bench's is at least three times its CPU minutes at its
slowest corner, measured on the shared machine.

.. list-table::
   :header-rows: 1

   * - Bench
     - minutes
   * - loop
     - 55
   * - ring
     - 40
   * - model
     - 40
   * - settle
     - 35
   * - pump, logic
     - 30
   * - mmd
     - 20
   * - phases
     - 10
   * - pump_match, bias, lpf, lpf_vref, reset
     - 5
   * - ring (signoff/ring8.toml)
     - 20

Pump mismatch samples
---------------------

A mismatch sample reads its reference spur at cp_i's balance point, where the integer loop settles, in place of
the 2.5 us integer loop that the nominal run keeps. In one 500 ns run the divider follows a servo on cp_i's own
charge, and the ripple of vprop and vint is read over the last 20 of 50 cycles (Pump sample spur read before the
loop settled, in the failure notes). The servo run puts breakpoints ahead of each reference edge, so that a
divider edge that leads the reference falls on the same time grid in every cycle (failure note "Pump balance
point lost on the time grid"). The row ref_spur_mismatch still reads pump.ref_spur_dbc over the ten samples.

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

The whole CI run of commit 0f637aa (``taskset -c 0,1 bash .ci/run`` on a clean clone with an empty HOME, two
cores, with the whole transistor run at ff going on on another core for its first 37 minutes) took 97.2 minutes of wall time and 172.8 CPU
minutes (169.9 user, 2.9 system) and exited 0. The tests (639 passed, 2 expected failures) took 5.7 minutes. The
``signoff run`` of signoff/gonlane.toml took 82.5 minutes (73.5 for the rows and 8.9 for the three faults) and
154.6 CPU minutes, and that of signoff/ring8.toml 8.4 minutes. Both configurations ended SIGNOFF OPEN with every
failure on the pending list. This is the third recorded run over the 90 minutes and 150 CPU minutes that leave
room for the logic flow (237.6, 201 and 172.8 CPU minutes), so ci_cpu_budget stays on the pending list with this
figure. The loop bench (35.2 minutes over three corners, 17.7 at ff), the pump bench with its samples (22.1), the
settling bench (21.1), the model bench (19.2) and the ring bench (18.3) carry most of it.

The whole CI run of commit 4e208d2 (``taskset -c 0,1 bash .ci/run`` on a clean clone with an empty HOME, two cores,
nothing else running) took 37.2 minutes of wall time and 66.1 CPU minutes (65.2 user, 1.0 system) and exited 0. The
tests (644 passed, 2 expected failures) took 1.9 minutes. The ``signoff run`` of signoff/gonlane.toml took 32.6
minutes and 60.4 CPU minutes, that of signoff/ring8.toml 2.6 minutes, and both ended SIGNOFF OPEN with every failure
on the pending list. The model bench's run at ff, 125 C, 1.71 V added 2.6 minutes.

The whole CI run of commit 6f6e617 (``taskset -c 0,1 bash .ci/run`` on a clean clone with an empty HOME, two cores,
nothing else running) took 36.2 minutes of wall time and 64.7 CPU minutes (63.8 user, 1.0 system) and exited 0. The
tests (641 passed, 2 expected failures) took 2.0 minutes. The ``signoff run`` of signoff/gonlane.toml took 31.5
minutes and 59.0 CPU minutes, that of signoff/ring8.toml 2.6 minutes, and both ended SIGNOFF OPEN with every failure
on the pending list. This is within the 90 minutes and 150 CPU minutes that leave room for the logic flow, so
ci_cpu_budget is no longer on the pending list. The same decks ran 2.5 to 3.7 times faster than in the run of
0f637aa (loop at ss 2.4 against 8.9 minutes, model at tt 3.2 against 8.1, ring at tt 4.3 against 10.6), with no cut
of that size between the two commits, so most of the difference lies in the machine, which the earlier runs did
not record.
