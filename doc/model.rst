Loop model
==========

The loop model (model/) predicts the closed loop's bandwidth, phase margin, lock
time from reset, fractional spur and random jitter at one corner. Every parameter
comes from block runs on transistors that the model bench makes at that corner,
and from the sequencer's localparams in the RTL. The bench is run by
``signoff sim signoff/gonlane.toml model --corner CORNER`` (command
``python3 -m model.bench``) and prints its figures as ``name = number`` lines.
The jitter and figure of merit are estimates, because ngspice has no periodic noise
analysis and its devices are silent in transient.

Block figures
-------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Run (deck in the run folder)
     - How it is taken
   * - I_P and I_I, UP and DN
     - model_pumps
     - both pumps with their own bias at code 5, outputs held at vdd/2, mean over the
       last microsecond of a 5 us supply ramp
   * - C_I, R_P, R_3 and the two proportional poles
     - model_lpf
     - AC fit of the vprop transimpedance below 3 MHz, R_3 from a DC drop
   * - R_P reference (vref)
     - model_lpf
     - operating point of a copy with vpf and vprop open
   * - band ends
     - model_ring_bNN
     - ring8 with lane samplers at vint = 0.4 V, vdd/2 and vdd - 0.4 V, walking out
       from band 8 until a band misses 600 to 800 MHz on each side (a band two bands
       clear of the span is skipped, since the bank is in order)
   * - tuning curve, K_I
     - model_curve_bNN
     - vint 50 mV apart up to vdd/2 + 0.1 V and no more than 200 mV apart above, from
       0.1 V below to 0.1 V above the band's lock points (at least 0.3 V and five
       points), with vprop at vdd/2
   * - K_P
     - model_curve_bNN
     - central difference of +-50 mV on vprop, at points no more than 0.3 V apart
   * - calibration frequencies
     - model_curve_bNN
     - vint at V_mid (vdd/2) with vprop at vref + I_P,UP R_P, vref - I_P,DN R_P and vref
   * - sequencer counts
     - rtl/seq.sv, rtl/lockdet.sv
     - localparams read from the RTL at every run
   * - pump, filter and ring noise
     - model_pump_noise, model_filter_noise, model_isf, model_ring_noise
     - typical corner only, as in the jitter row
   * - supply current
     - model_isf, model_pumps, model_divider
     - typical corner only, for the figure of merit

The detector's reset overlap (150 ps) is the block interface's figure and is not
measured here.

Tuning curve
------------

Each band's frequency against vint is a shape-preserving cubic (Fritsch and
Carlson) through the measured points. The lock point is the vint at which the
curve, with K_P times (vref - vdd/2) added, reaches the target. K_I is the
cubic's slope there and K_P is interpolated linearly between its points. A point
that reads no more than 0.02 % below its lower neighbour is dropped, because the
flat bottom of a band is within the measurement's scatter. A larger fall stops
the bench.

The grid was chosen from one 41-point run of band 11 at tt_27C_1v80 (schematic,
25 mV apart, outside the bench). The curve bends sharply between its flat bottom
and about 0.9 V and gently above. Against that run this grid places every lock
point from 653 to 776 MHz within 6.8 mV (1.4 mV above 0.65 V) and gives K_I
within 16 % in the flat bottom and 4 % above it, and K_P within 3 %. A uniform
100 mV grid misses by up to 28 mV and 96 %. Every run writes a check to model_checks.csv: the largest
move of a lock point when every other grid point is left out, which is an upper
bound several times the full grid's own error.

The bench checks the targets 600, 700 and 800 MHz in every band that reaches
them and that the band search can end on for them, which is every band whose
frequency at V_mid lies within 1/BAND_WINDOW (6.25 %) of the target. Alternates
in overlaps and lock points in a band's weak bottom are therefore included, and a
band that no search can choose for a target is not. A band that the search chooses for a target gets its curve from V_mid
to the lock point as well. The band's coarse points place a lock point in the
flat bottom too low, so a curve that misses a target is measured again out to
the end of the control range.

Gain calibration
----------------

The model runs each loop at the I_P code that the sequencer's calibration would
choose in that band for that target. With C_I held at V_mid and cp_p fully UP,
then fully DN, at code 5, the monitor counts clk_div edges at D = 4 over
GAIN_WINDOWS x GAIN_WINDOW reference cycles each. The mean counts are

    count = f (GAIN_WINDOWS GAIN_WINDOW) / (4 f_ref)

with f the ring's frequency at the swing, less the area that vprop has not yet
reached when the windows open (GAIN_SETTLE + 1 cycles after the drive changes,
through the filter's two fitted poles). The code is the sequencer's

    code = round(GAIN_TARGET (127 N + F) / (2048 (count_UP - count_DN)))

in whole numbers, and cal_fail where it falls outside 1 to 15. Each count reads
the floor or the ceiling of its mean, so up to three differences and up to two or
three codes can result. The rows are judged at every one of them. The pumps are
taken as linear in the code (I_P = 8 uA x code).

``model.calibrated_code(found, band, target)`` gives the code of the nearest whole
count difference, which is the code that a preset transistor run should use.
``found`` is the result of ``model.measure_blocks(corner, bands=[band])``, which
measures the pumps, the filter and that band alone, with its curve over the part
of 600 to 800 MHz that it reaches (``targets=[f]`` narrows it to one lock point).

Design point
------------

GAIN_TARGET is 363, which encodes K_P I_P R_P / N = 2 pi 0.56 MHz at CAL_CODE 5. It was chosen from the table
below, which the model computes from the block runs of the model bench in the whole CI run of commit 196d988 at the
three corners, with GAIN_TARGET as the only change. Each row is a lock point that the band search can end on, with
its closed-loop bandwidth and phase margin at codes 2 to 4. A code is allowed where the loop lies within 0.7 to
1.6 MHz with at least 50 degrees. The window is the range of GAIN_TARGET in which every code that the count
quantisation can give is allowed.

.. list-table::
   :header-rows: 1

   * - Corner
     - Band
     - Target (MHz)
     - Code 2 (MHz, deg)
     - Code 3 (MHz, deg)
     - Code 4 (MHz, deg)
     - Codes at 363
     - GAIN_TARGET window
   * - tt_27C_1v80
     - 9
     - 600
     - 0.879, 45.4
     - 1.131, 54.2
     - 1.420, 56.6
     - 3
     - 283 to 483
   * - tt_27C_1v80
     - 11
     - 700
     - 0.900, 45.6
     - 1.163, 54.1
     - 1.460, 56.3
     - 3
     - 283 to 487
   * - tt_27C_1v80
     - 12
     - 800
     - 0.770, 44.9
     - 0.977, 54.8
     - 1.224, 58.1
     - 3, 4
     - 268 to 565
   * - tt_27C_1v80
     - 13
     - 800
     - 0.785, 67.4
     - 1.195, 65.9
     - 1.610, 62.2
     - 3
     - 176 to 395
   * - ss_125C_1v71
     - 12
     - 600
     - 1.025, 48.0
     - 1.363, 51.3
     - 1.685, 49.9
     - 3
     - 330 to 442
   * - ss_125C_1v71
     - 13
     - 700
     - 0.870, 49.7
     - 1.168, 54.1
     - 1.466, 53.3
     - 3
     - 312 to 539
   * - ss_125C_1v71
     - 14
     - 700
     - 1.172, 53.5
     - 1.606, 51.9
     - 1.985, 47.9
     - 3
     - 204 to 328
   * - ss_125C_1v71
     - 15
     - 800
     - 1.115, 56.6
     - 1.561, 53.8
     - 1.946, 49.3
     - 3
     - 200 to 451
   * - ff_n40C_1v89
     - 0
     - 600
     - 0.837, 40.7
     - 1.016, 52.5
     - 1.240, 58.4
     - 4
     - 256 to 532
   * - ff_n40C_1v89
     - 1
     - 600
     - 0.893, 46.3
     - 1.133, 56.7
     - 1.426, 60.4
     - 3, 4
     - 263 to 447
   * - ff_n40C_1v89
     - 3
     - 700
     - 0.764, 39.9
     - 0.916, 52.2
     - 1.108, 58.7
     - 4
     - 248 to 613
   * - ff_n40C_1v89
     - 4
     - 700
     - 0.886, 44.4
     - 1.108, 55.3
     - 1.382, 59.7
     - 4
     - 260 to 445
   * - ff_n40C_1v89
     - 5
     - 800
     - 0.671, 39.7
     - 0.795, 52.5
     - 0.954, 59.6
     - 4
     - 242 to 695
   * - ff_n40C_1v89
     - 6
     - 800
     - 0.864, 41.2
     - 1.054, 52.8
     - 1.292, 58.4
     - 4
     - 252 to 532

The windows of every loop but one overlap from 330 to 395, and 363 lies in the middle, 9 % from either end. The
exception is band 14 at 700 MHz at ss_125C_1v71, which allows code 2 alone (window 204 to 328), while band 12 at
600 MHz at the same corner allows code 3 alone (330 to 442). The two windows miss by two units, because the count
difference is read to a whole count (47 to 49 counts in band 12, 57 to 59 in band 14). No GAIN_TARGET meets both, so
band 14 runs at code 3 and reads 1.606 MHz, 0.4 % above the limit. CAL_CODE 3, 4, 6, 7 and 8 were estimated as well,
with the swing frequencies taken from a cubic through the measured code-5 swing and the slope at V_mid, and none of
them gives an overlap. CAL_CODE stays at 5, where the swing is measured.

The margin row cannot hold at a lower bandwidth in band 12 at 600 MHz at ss_125C_1v71. At code 3 the loop's zero,
K_I I_I / (2 pi C_I K_P I_P R_P), lies at 176 kHz and the proportional filter's pole at 1.80 MHz. They are only a
factor of 10 apart, so the margin peaks at 51.3 degrees near code 3 and stays at 50 degrees or more only from code
2.35 to 3.95 (taken as continuous), about 1.15 to 1.7 MHz of bandwidth. A lower code moves the crossover down and
the zero up, since the zero falls as 1/I_P, and code 2 gives 48.0 degrees. The zero is high in this band because the
lock point (0.946 V) lies where K_I / K_P is 1.28, against 0.80 in band 14. A finer I_P step near code 3, or a
proportional pole above 1.8 MHz at ss_125C_1v71, would open the overlap.

Lock time
---------

Lock time runs from reset to the lock detector's flag at 600, 700 and 800 MHz.
The sequencer part is counted in reference cycles from the RTL's localparams:

    2 + BIAS_WAIT + 1 + PRESET_HOLD + 4 (BAND_SETTLE + SEARCH_WINDOW + 1)
      + 2 (GAIN_SETTLE + GAIN_WINDOWS GAIN_WINDOW + 1) + (code + 2) + GAIN_SETTLE

The search leaves the band whose frequency at V_mid lies nearest the target, and
the model stops with cal_fail where that band is further than 1/BAND_WINDOW from
it. Acquisition then starts with C_I at V_mid, vprop still settling from the DN
drive, and the divider's first edge at 0, 1/4, 1/2 and 3/4 of a reference period
after loop_en. It is a time-step simulation of the tri-state detector (64 steps a
reference period, edges interpolated, the reset overlap included), the pumps'
UP and DN currents into C_I and the fitted proportional filter, the ring on its
measured curve with K_P at the current vint, and the divider at N + y with y from
the modulator. Windows of WINDOW divider edges end on the falling reference edge
two cycles after the edges they count, and the flag rises after LOCK_WINDOWS exact
windows that follow the first (priming) window. lock_time_us is the worst over
targets, codes and start phases. A case that has not locked 20 us after loop_en
stops the bench with an error.

Phase-step response
-------------------

``model.step_response(found, band, code, n_int, frac, step_s, n_cycles)`` gives
the detector error at each reference edge after every reference edge from then on
comes step_s later, in the loop at that band's lock point for (n_int + frac/127)
f_ref and at that I_P code. It returns the times after the step, the error less
the modulator's own divider phase (the running sum of y - F/127 in VCO periods,
divided by the output frequency) and the raw error. The loop is the linear,
sampled model with unequal UP and DN currents and the reset overlap, run 400
cycles with the modulator before the step. The error is positive when the
divider edge is late. The closed-loop bench compares this with the transistors
for model_agreement.

The optional ``frequency_error`` (relative, positive when the oscillator is fast,
default 0) starts the oscillator that far from the frequency that holds the loop
at the step, as in a transistor run released from a preset vint whose curve is off
by that much. It is added to the integral node, so C_I returns a charge of
frequency_error f_out C_I / K_I over the response.

Fractional spur and jitter
--------------------------

The fractional spur is the largest tone of the sampled output phase over the
fractional words 1, 2, 5, 13, 37, 63, 64, 100 and 126 at N = 7, with the
modulator of tools/hkmash.py. The loop has the gains of the 700 MHz lock point in
the band that the search chooses for it, the ratio N + F/127 and the code that
the calibration chooses for that ratio.

The jitter estimate integrates the output phase noise from 10 kHz to 50 MHz over
the same words and loops, at every code that the calibration can choose, and
keeps the worst. Its lines are the ring (impulse sensitivity from 20 charge kicks and
.noise at 16 bias points of the cycle), the pumps (.noise scaled by the share of
the cycle in which each conducts), the filter at vprop, the modulator's shaped
noise with matched pumps, and the folding of that noise by the measured UP and DN
mismatch (the rise of the modulator line from matched to measured pumps). All of
them are estimates.

Outputs
-------

.. list-table::
   :header-rows: 1

   * - File
     - Contents
   * - model_blocks.csv
     - pump currents and filter fit
   * - model_bands.csv, model_curves.csv
     - band ends, curve points and K_P points
   * - model_calibration.csv
     - swing frequencies, mean counts and the possible codes of each band
   * - model_loops.csv
     - every lock point with its gains, code, crossover, bandwidth and margin
   * - model_lock.csv
     - lock time of every target, code and start phase
   * - model_sequence.csv
     - the localparams that were read
   * - model_spurs.csv, model_jitter.csv, model_power.csv
     - spur sweep, jitter lines (typical corner), supply
   * - model_checks.csv
     - lock placement check, number of loops checked and of cal_fail cases

Results
-------

The figures below are from ``signoff sim signoff/gonlane.toml model --corner
CORNER -j 1`` on the schematics, with the ring of commit 97320d0 and the pumps and
detector of commit 1bdfe81 and the model of commit f144c6b (later model commits
change tests and documents alone). The ss and ff runs used the filter before
commit 0ecf7c5 and the tt run the filter of 0ecf7c5, whose change is in the
preset switches alone. CPU time is the
user time of the whole run on a shared machine with five to seven other
simulations running.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_27C_1v80
     - ss_125C_1v71
     - ff_n40C_1v89
     - Limit
   * - bw_min_mhz
     - 0.943
     - 0.994
     - 0.671
     - at least 0.7
   * - bw_max_mhz
     - 1.460
     - 1.595
     - 1.427
     - at most 1.6
   * - pm_min_deg
     - 54.1
     - 51.2
     - 58.3
     - at least 50
   * - lock_time_us
     - 15.66
     - 15.65
     - 15.72
     - at most 20
   * - frac_spur_dbc
     - -61.7
     - -63.0
     - -61.6
     - at most -40 (stretch)
   * - jitter_rms_ps (estimate)
     - 12.7
     - 
     - 
     - at most 15
   * - fom_db (estimate)
     - -211.5
     - 
     - 
     - at most -201 (stretch)
   * - I_P code at 600, 700, 800 MHz
     - 4, 4, 4
     - 3, 3, 3
     - 4, 4, 4
     - 1 to 15
   * - lock points checked
     - 9
     - 5
     - 9
     - 
   * - CPU minutes
     - 15.4
     - 4.9
     - 22.1
     - aim 8

At tt_27C_1v80 the jitter estimate is worst at code 3 (ring 10.9 ps, pumps
5.3 ps, filter 3.3 ps, modulator 1.8 ps, folding 0.4 ps), which the count
quantisation allows in band 11 beside the nominal code 4.

In the ff_n40C_1v89 run in the table above the narrowest loop was band 4 at
800 MHz, locked at vint = 1.43 V near the top of its control range, where K_P is
112 MHz/V against about 190 MHz/V at its 700 MHz lock point. Band 4 runs at
726 MHz at V_mid, 9.3 % below 800 MHz, so the search can never end on it for that
target (band 6, at 807 MHz, is chosen), and the bench no longer judges that pair.
Of the same run's loops, those the search can choose give 0.954 to 1.426 MHz and
at least 58.4 degrees (model_loops.csv of signoff sim model at ff_n40C_1v89,
read again with the acceptance rule). The lock time is set by the sequencer's 11.8 to
12.5 us up to loop_en; acquisition then takes 3.2 to 3.8 us, of which 3.2 us is
the lock detector's five windows.
