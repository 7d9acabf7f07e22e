Logic testbench on the models
=============================

The logic testbench (benches/logic/tb_logic.sv) runs gonlane_logic from rtl/ in
Icarus Verilog, closed around real-number models of the ring, the detector and
pumps, the loop filter, the bias start-up and the divider. The ring model
integrates its phase from vint and vprop, so the monitor, the gain calibration
and the lock detector count real edges. The bench script benches/logic.py
measures the analog blocks on transistors at tt_27C_1v80, writes the models'
parameters into two include files in the run folder (logic_params.svh and
logic_cases.svh), compiles and runs the testbench, and judges the two
calibration cases with the loop formula of the architecture. Nothing is carried
over from another bench or an earlier run.

It is the command bench ``logic`` of signoff/gonlane.toml, run by
``signoff sim signoff/gonlane.toml logic --corner tt_27C_1v80``. Its rows sit at
tt_27C_1v80 alone, because the testbench simulates no analog corner. The
specification's rows are monitor_count, reference_loss and no_band. Every case
figure below is also a project row of signoff/gonlane.toml, named after the case
with logic in place of case (case_word_stop is row logic_word_stop), with a
minimum of 1, so a case that drops to 0 fails the run.

Models
------

.. list-table::
   :header-rows: 1

   * - model
     - file
     - behaviour
   * - ring_model
     - ring_model.sv
     - Each band is a quadratic in vint through three measured points about the middle tap, straight beyond
       them, plus K_P times the offset of vprop from rest. Every 0.1 ns the phase advances at the frequency of
       the step's start, and each half cycle of fvco is placed in time by interpolation.
   * - detector_model
     - pump_model.sv
     - Tri-state detector with a 150 ps reset delay (the block interface's figure, not measured here), held in
       reset while loop_en is low. Then cal_up and cal_dn drive the proportional set and the integral set is off.
   * - pump_model
     - pump_model.sv
     - UP and DN currents of cp_p at every code and of cp_i, interpolated in the output voltage, so compliance is
       included. The currents scale with the bias start-up.
   * - bias_model
     - pump_model.sv
     - Start-up of the pump bias and of R_P's reference, as shares of their final values against time from
       power-up. A stretch factor slows both.
   * - filter_model
     - filter_model.sv
     - C_I with the preset ladder, R_P and C_P from vpf to the reference, R_3 and C_3 to vprop, integrated by
       forward Euler in steps of at most 0.1 ns and at every change of a pump current.
   * - divider_model
     - divider_model.sv
     - Divides fvco by D from the logic. The ratio presented after one output edge sets the cycle that starts at
       the next, and a ratio outside 3 to 12 is counted as an error that stops the bench.

A second ring and divider, held at the middle tap with D = 4, drive a separate
instance of the monitor for the check in every band.

Block runs
----------

.. list-table::
   :header-rows: 1

   * - quantity
     - run (in the run folder)
     - how it is taken
   * - bias start-up, reference of R_P
     - logic_startup
     - bias and lpf on a 1 us supply ramp, pump-side diode loads; start is the last time that either bias output
       or vprop lies outside 5 % of its final value
   * - V_lo, V_mid, V_hi, preset time constant
     - logic_startup
     - each preset in turn; the time constant is the 63 % point of the step from V_lo to V_mid
   * - pump currents
     - logic_pumps
     - DC sweep of the output from 0 to vdd in 50 mV, UP and DN, every cp_p code, with the pumps' own bias
   * - C_I, R_P, C_P, R_3, C_3 and the proportional poles
     - model_lpf
     - the loop model's small-signal fit (model.blocks.loop_filter)
   * - tuning curves, K_I and K_P
     - logic_ring_b00 to b15
     - tools/ringmeas.py in every band: vint at 0.4 V, V_mid and vdd - 0.4 V with vprop at the reference, and
       vint at V_mid with vprop 0.25 V higher for K_P

The sequencer's counts and the lock detector's window and watchdog time-out are
read from the localparams of rtl/seq.sv and rtl/lockdet.sv through
model/sequence.py. The expected monitor counts, the scale factors of the cases
and the codes that the calibration should choose are computed in
benches/logic.py, whose tests are tests/test_logic_bench.py.

Checks and cases
----------------

Every run starts from power-up, with rst_n released 0.2 us after the supply
ramp starts and the bias models counting from the ramp. The filter model starts
with C_I discharged, so the band-short runs, which use a preset start, first set
C_I to V_mid, where a cold start leaves it.

.. list-table::
   :header-rows: 1

   * - figure
     - what is run
     - passes when
   * - monitor_error_max
     - every count of the searches at 600, 700 and 800 MHz, of the R_P and compliance cases, and the separate
       monitor in every band at the middle tap (64-cycle windows) and in band 15 at vdd - 0.4 V (128-cycle windows)
     - no count differs from f / (4 f_ref) times its window by more than 1 (row monitor_count)
   * - ref_loss_flag
     - the 700 MHz search released and locked, eight lock windows later the reference is stopped
     - locked high and lol low just before, lol high four watchdog time-outs after (row reference_loss)
   * - no_band_flag
     - every band scaled until band 15 misses 800 MHz by 5 % at its top code and the rail, search at 800 MHz
     - cal_fail set, STATUS.cal_fail set and the loop left open (row no_band)
   * - case_illegal_word
     - NINT written with 9 and 5, FRAC with 127, then start with enable low
     - the old values kept, bad_word set, and cleared by start
   * - case_word_ip_zero
     - IP written with 0
     - IP keeps 5 and bad_word is set
   * - case_word_nint_above
     - FRAC = 100 at N = 7 with frac_en, then NINT = 8 (review E5)
     - N keeps 7 and bad_word is set
   * - case_word_frac_above
     - NINT = 8 at F = 0 with frac_en, then FRAC = 5
     - F keeps 0 and bad_word is set
   * - case_word_busy_ctrl, case_word_busy_nint, case_word_busy_band, case_word_busy_frac, case_word_busy_ip
     - a search at 700 MHz with one write in each of its parts: CTRL with frac_en added while the start waits for
       the bias, NINT = 6 in PRESET, BAND = 2 in SEARCH, FRAC = 100 in GAIN_UP and IP = 1 in GAIN_DOWN (review D5)
     - the register keeps its value, bad_word reads set after the CTRL, NINT and FRAC writes, and the start
       releases with the band of the nominal search and a code within one step of its code, and locks
   * - case_word_stop
     - a search at 700 MHz whose CTRL is written with start cleared in SEARCH, started again and written with
       enable cleared in GAIN_UP, then started once more (review E5)
     - each CTRL write taken without bad_word, the sequencer idle with the loop open and the pump off, and the last
       start released as the nominal search and locked
   * - case_word_restart
     - after the no-band case's cal_fail, NINT, BAND and IP written and the models restored, then start (review E5)
     - the words taken without bad_word, and the start released as the nominal search and locked
   * - case_band_short
     - preset start into the 700 MHz band in integer mode, scaled so that vint at the supply with vprop at rest
       gives 1 % below 700 MHz (review R5 and N1)
     - locked never rises in 24 lock windows
   * - case_band_short_frac
     - the same in fractional mode (N = 7, F = 37), with the band 1 % below 729.1 MHz at the rail
     - locked never rises in 24 lock windows
   * - case_spread
     - R_P 22 % high and every MIM capacitor 12 % high, search at 700 MHz (review R2)
     - the calibrated code gives a closed-loop bandwidth of 0.7 to 1.6 MHz and at least 50 degrees, by the loop
       formula at the lock point
   * - case_compliance
     - K_P lowered until the calibration must choose code 14, search at 700 MHz (review C1)
     - during calibration cp_p keeps 95 % of its current at the middle tap, the code is within one step of the
       linear one, and the loop locks at it
   * - case_slow_bias
     - bias start-up stretched to 2 us, search at 700 MHz (review C3)
     - the band and code of the nominal search (the code within one step), and every search count within 1 of
       its settled value

The integer-mode band-short run also prints the mean time from the rising
reference edge to the divider edge over the second half of the run
(short_lag_ns), taken between -5 and 5 ns. It is repeated with the band 0.3 % short
(slight_lag_ns, slight_locked_cycles) to show how far below K_P I_P R_P the
lock detector's phase probe still rejects the loop, and with the band 1 % short
even with the proportional pump always UP (reach_railed_mhz,
reach_locked_cycles) to show where the loop goes over from locking to slipping.
The same lag over eight windows of the healthy 700 MHz lock is lock_700_lag_ns.

Results
-------

The figures below come from ``signoff sim signoff/gonlane.toml logic -j 1 --out
build/signoff/logic-word-cases`` on the files of commit 8b4f1a1 with the
netlists made by ``make netlists`` (schematics, models fitted at tt).

The run took 9.53 CPU minutes by the bench's own count (9.57 minutes of user and
system time around ``signoff sim``) on a machine shared with seven other
simulations, of which 1.60 went to the testbench, which simulated 220 us of the
logic. The rest went to the block runs, mostly the sixteen ring runs. A run of
the same bench with the testbench of commit 800da79, before the word cases, took
8.30 CPU minutes (1.20 in the testbench, 170 us) on the same machine an hour
earlier, so the word cases add about a third to the testbench. On a quiet machine
the bench took 5.40 CPU minutes at commit 00dd48a, 0.58 of them in the
testbench.

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - limit
   * - monitor_error_max
     - 0.82 counts
     - at most 1, met
   * - ref_loss_flag
     - 1
     - 1, met
   * - no_band_flag
     - 1
     - 1, met
   * - case_illegal_word
     - 1
     - 1, met
   * - case_word_ip_zero, case_word_nint_above, case_word_frac_above
     - 1, 1, 1
     - 1, met
   * - case_word_busy_ctrl, case_word_busy_nint, case_word_busy_band, case_word_busy_frac, case_word_busy_ip
     - 1, 1, 1, 1, 1
     - 1, met
   * - case_word_stop, case_word_restart
     - 1, 1
     - 1, met
   * - case_band_short
     - 1: never locked, lag 2.07 ns, 697.7 MHz in the second half
     - 1, met
   * - case_band_short_frac
     - 0: locked after 1470 reference cycles
     - 1, missed
   * - slight_locked_cycles
     - -1 (never locked), lag 1.50 ns
     - none
   * - reach_locked_cycles
     - -1 (never locked), mean 678.3 MHz
     - none
   * - lock_700_lag_ns
     - 0.005
     - none
   * - case_spread
     - 1: code 2, 0.85 MHz, 56.0 degrees
     - 1, met
   * - case_compliance
     - 1: code 15 for a linear 14.0, 99.2 % of cp_p's current kept, locked
     - 1, met
   * - case_slow_bias
     - 1: band 11, code 3, counts within 0.30
     - 1, met

On commit 6777bea (GAIN_TARGET 330, cp_i at 1.5 uA), ``signoff sim
signoff/gonlane.toml logic -j 1`` gave 1 in every case. The 700 MHz search ended
in band 11 at code 2, where the loop formula gives 0.73 MHz and 59.4 degrees
(nominal_bw_mhz, nominal_pm_deg): the bench's ring is linear in vprop, so the
calibration reads its K_P at the slope, while the transistor ring's swing reads it
6 to 32 % low (the Logic document, Gain calibration). case_spread chose code 2
with 0.88 MHz and 59.7 degrees, and case_compliance code 13 for a linear 14.0 with
99.2 % of cp_p's current kept, and locked. monitor_error_max read 0.86 counts.

The same command on commit cbc2ec8, whose Gray counters have a toggle first stage
(``--out build/signoff/logic-word-cases-toggle-counters``), gave the same value
for every figure of the table, printed compliance_difference = 10, and took 9.91
CPU minutes (1.59 in the testbench).

The searches chose band 9 at 600 MHz, band 11 at 700 MHz and band 12 at
800 MHz, each with I_P code 3, and loop_en rose 1197 reference cycles after the
start write at 600 and 700 MHz (1198 at 800 MHz), 24 more than before the
decisions were registered. At band 11 and code 3 the loop formula gives 0.97 MHz
and 61.1 degrees. The 700 MHz loop locked 380 reference cycles after release.
The bias settled 1.09 us after the start of the supply ramp, and the preset's
time constant was 24 ns.

In integer mode the band 1 % short drives vint to the rail and holds 700 MHz
through the proportional path, with the divider edge 2.07 ns behind the
reference edge, and the lock detector's phase probe rejects every window because
the lag exceeds one VCO period. The band 0.3 % short, with a lag of 1.50 ns, is
rejected too, though only 0.07 ns beyond one VCO period (1.43 ns). A band so
slightly short that its lag stays under one VCO period would lock.

The compliance case asks for code 14 at the design point. The calibration read a
count difference of 10 where 11.7 gives code 14, so the rounded code was 16, which
the sequencer now takes as 15. Before, a rounded 16 ended in cal_fail and the case
read 0 (the note "Compliance case left the loop open at code 14" in
doc/failures). The difference was read from compliance_difference, which the
testbench of commit b99b635 prints, run with iverilog on the include files of the
run above. The case passes within its one-step tolerance, and a finer
proportional pump (review row N9) would still centre such loops better.

In fractional mode the band 1 % short of 729.1 MHz no longer locks: with the
probe on the edges near the modulator's mean phase, case_band_short_frac read 1
and the loop never locked in 24 windows with vint at 1.796 V (commit f7ef5fa,
signoff sim signoff/gonlane.toml logic -j 1). It locked after 1470 reference
cycles before the probe (the note "A band 1 % short is reported locked" in
doc/failures).

The fault tests/faults/logic_monitor_window.patch closes every monitor window one
reference cycle early. On a patched copy at commit 00dd48a this bench read
monitor_error_max = 3.55 counts. The [[fault]] entry now runs the monitor's RTL
testbench instead, which catches the same patch in under a second ("count 524,
expected 528.00").

Two cases were also run against scratch copies of the logic, with the models of
an earlier tt_27C_1v80 run of this bench, to see that they can fail. With the
calibration at code 15 (CAL_CODE 15, GAIN_TARGET 1167), cp_p kept only 86 % of
its current, IP read 15 with the loop left open, and case_compliance read 0.
With the bias wait cut to 16 reference cycles, the slow-bias search was 17.5
counts off and case_slow_bias read 0. These copies are not kept.

The testbench of commit b99b635 was also run with iverilog on the include files
of the run above and the whole rtl/ of commit 3e31966, before the words were
checked. case_word_ip_zero, case_word_nint_above, case_word_frac_above,
case_word_stop and all five busy cases read 0, and case_word_restart read 1,
because that logic already took words after cal_fail. The five busy cases share
one start, so the NINT or CTRL word that the old logic took changed the search
and failed all five. The compliance case read compliance_difference = 10 there
too, ended in cal_fail and left IP at 5.

Run time
--------

Most of the bench's CPU time goes to the sixteen ring runs, and about a fifth
to the testbench. The start-up, pump and filter runs take about 15 s together.

Each ring run holds its four control points in turn for two settling cycles and
a window, both counted at 0.9 of the band's predicted lowest frequency (the
lowest frequency of the band below, scaled by the step between the two bands
below). The window holds five cycles, and at least four whole cycles must be
read, or the band is run again with longer windows. Up to commit 8391890 the
windows held eight cycles at 0.95 of the prediction and six had to be read. The
sixteen transients at tt_27C_1v80 now simulate 1071 ns in place of 1441 ns, and
no band was run again. Every point read 4 to 7 whole cycles. A band's lowest
point came out 0.95 to 1.02 times the prediction, except in band 0, whose
windows are counted at a fixed 250 MHz.

Both runs below were made within 20 minutes of each other on one core of the
machine, with the other seven cores busy (load average near 8), by

.. code-block:: sh

   /usr/bin/time -f "%U %S %e" signoff sim signoff/gonlane.toml logic --corner tt_27C_1v80 -j 1 \
       --out build/signoff/NAME

.. list-table::
   :header-rows: 1

   * - run
     - commit
     - user and system time
     - bench's own count
     - testbench
     - ring runs (wall)
   * - logic-tt-eight-cycle-windows
     - 8391890
     - 7.72 min
     - 7.67 min
     - 1.42 min
     - 6.0 min
   * - logic-tt-five-cycle-windows-alone
     - eed9ad4
     - 6.10 min
     - 6.07 min
     - 1.60 min
     - 4.2 min

The testbench is the same in both runs, so its 1.42 and 1.60 minutes show the
spread that the load gives. An earlier run of commit 8391890 with tests
running on the same core took 7.36 minutes and gave the same figures to the
last digit.

Every case and row kept its value. These figures moved:

.. list-table::
   :header-rows: 1

   * - figure
     - 8391890
     - eed9ad4
   * - monitor_error_max
     - 0.823
     - 0.827
   * - slow_bias_error_max
     - 0.303
     - 0.735
   * - short_lag_ns, slight_lag_ns
     - 2.000, 1.486
     - 1.999, 1.486
   * - lock_700_lag_ns
     - 0.0118
     - 0.0117
   * - nominal_bw_mhz, nominal_pm_deg
     - 0.9714, 61.10
     - 0.9715, 61.11
   * - spread_bw_mhz, spread_pm_deg
     - 0.8492, 55.95
     - 0.8492, 55.96

The ring frequencies of the two runs differ by up to 111 ppm, with either sign
from point to point, and K_P by up to 0.15 %. In band 11, the same run with
eight-cycle and five-cycle windows and the same prediction agreed to 30 ppm.
The monitor counts are integers of edges, and whether a window holds one edge
more or less depends on the ring's phase at its start. A frequency change of
1e-4 moves that phase by most of a cycle over the thousands of cycles before a
window, so a count can change by one. slow_bias_error_max is the largest
distance of one such count from its settled value in the stretched start-up,
and it moved by less than one count, within its limit of one.

The cuts that were tried and not kept are in the failure notes "Static model
functions gave no measurable gain" and "Modulator dump filled in place ran
slower".

Limits of the models
--------------------

The bench runs at the typical corner alone. The detector's reset delay is taken
from the block interface. K_P is the chord from the rest of vprop to 0.25 V
above it, constant over vint, and each curve has three points in vint. A band
change is instantaneous. The bias reaches the loop only through the pump
currents and R_P's reference. The calibration cases are judged with the loop
formula and the filter's fitted poles, as in the loop model, not with a
transient of the closed loop.
