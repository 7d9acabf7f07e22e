Model frequency off the transistor loop's within a cycle
========================================================

What failed
-----------

With the oscillator's frequency deviation compared in every reference cycle, and
the model driven by the run's own modulator sequence, model_agreement read 40.65 %
at ss_125C_1v71 (loop bench of commit 9dbc488, run folder
loop-ss-model-sequence), with the corrected error within 5.65 % of its peak. After
cp_i's follower tail and the modulator join were mended, the ten-cycle runs of
commit 716db4d read 19.90 % at tt_27C_1v80, 28.76 % at ss_125C_1v71 and 18.87 % at
ff_n40C_1v89 (first recorded attempt), so the row was missed at ss and met
narrowly at tt and ff.

The worst cycles follow the modulator's early divider edges. In the ss run of
commit 8391890 (``signoff sim signoff/gonlane.toml loop --corner ss_125C_1v71 -j 1
--out build/signoff/loop-ss-ten-cycles``, 28.76 % again) cycle 5 starts with a DN
pulse of 934 ps, and the run's frequency deviation falls to 0.196 MHz where the
model's reads 0.516 MHz, against a peak of 1.110 MHz.

Cause
-----

The oscillator's own gain is not the cause. The run's frequency in each cycle
follows K_P and K_I of the band's curve applied to the mean vprop and vint of
that cycle within 0.14 MHz at every corner. At commit 9dbc488 cp_i delivered 0.6
to 1.1 fC a cycle less than the model's pump (review row D8), and replaying the
run's own charges of both pumps through the model took the ss figure from 40.9 to
22.4 %. With the follower tail in place the pumps are no longer the main part. In
the run loop-ss-ten-cycles cp_i's charge in each cycle (half a period either side
of the reference edge) lies within 0.2 fC of the model's, and cp_p's within
2.3 fC, the larger figures on early divider edges where the run delivers more DN
charge.

The main part is the filter's response within a cycle. The model's filter is the
block fit's pair of real poles, which matches the filter run's transimpedance
(vprop over the cp_p current) within 1.1 % below 2 MHz and misses it by up to
41 % from 2 to 30 MHz. There the transimpedance holds between 1.4 and 2.0 kohm
from 6 to 12 MHz before it falls. Driven by the run's own cp_p current, the two
poles give each cycle's mean vprop within 0.64 mV of the run's (peak 4.87 mV,
cycle 5 reads 1.95 mV against 1.31 mV). A second-order over a fourth-order
polynomial fitted to the same filter run from 30 kHz to 30 MHz (within 1.3 % at
every point) gives every cycle within 0.20 mV. These figures were computed
outside the bench from the run's loop.dat and model_lpf_ac.dat.

A smaller part comes from the timing of the charge. The model placed each
cycle's charge as an impulse at the reference edge, while DN from an early
divider edge starts up to 1.4 ns before it and moves the previous cycle's
frequency.

Fix
---

Attempt 2 (commit 029fde0) gives the model loop of the comparison the filter's
whole transimpedance, fitted to the corner's own filter run, and lands the pumps'
charge as the detector's pulses in time (UP or DN alone from the earlier edge,
both through the reset overlap). On the run loop-ss-ten-cycles the pulses alone
give 27.70 % and both changes 13.91 %. A copy of the model that kept the impulses
gave 16.00 % with the transimpedance alone. The model bench's own loops keep the
two poles and the impulses, so its rows do not move. On commit 283f2c5 the model
bench at tt_27C_1v80 stopped at its pump noise run, because the KLU solver that
signoff/gonlane.toml puts in every deck's options refuses .noise. On commit
30f002c, with a copy of that configuration whose options read method=trap alone,
written to build/gonlane-without-klu.toml (``signoff sim
build/gonlane-without-klu.toml model --corner tt_27C_1v80 -j 1 --out
build/signoff/model-tt-without-klu``, 14.4 CPU minutes), it printed bw_min_mhz
0.9632, bw_max_mhz 1.204, pm_min_deg 54.97, frac_spur_dbc -63.96, lock_time_us
15.89, jitter_rms_ps 12.87 and fom_db -211.4. The jitter and figure of merit are
those of the CI run of commit 9f4032c, whose results table also gives 1.204, -63.96
and 15.89 as the least of the three corners, and the bandwidth, margin and spur
round to the model document's results at tt.

The runs are ``signoff sim signoff/gonlane.toml loop --corner CORNER -j 1 --out
build/signoff/loop-C-transimpedance`` (C is tt or ff) and, at ss, the same with
the folder loop-ss-transimpedance-record, one corner at a time on one core of a
machine shared with other jobs. An ss run of commit 029fde0, made while a test
file differed from it (folder loop-ss-transimpedance), printed the same figures
to every digit.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Commit of the run
     - tt_27C_1v80
     - ss_125C_1v71
     - ff_n40C_1v89
   * - 1, two poles and impulses
     - 716db4d
     - 19.90
     - 28.76
     - 18.87
   * - 2, transimpedance and pulses
     - 283f2c5 (ss), 38e131e (tt, ff)
     - 12.20
     - 13.91
     - 14.78

Each figure is model_error_pct in % of the run's own peak, and the corrected
error agrees within 5.02 % at every corner. model_agreement is met at every
corner, so a third attempt was not made. The halved and doubled loop gain and the
sequence one cycle late still miss by more than 20 % on every record (Loop model
document, section Comparison with the transistor loop).
