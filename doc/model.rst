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
     - real, stable pole pair nearest the vprop transimpedance below 2 MHz (the
       second pole ends a thousand times above that where the reference buffer
       cancels it), R_3 from a DC drop
   * - R_P reference (vref)
     - model_lpf
     - operating point of a copy with vpf and vprop open
   * - held frequency of each band
     - model_ring_bNN
     - ring8 with lane samplers at vint = vprop = vdd/2, one run for every band that
       the logic's search tries for 600, 700 or 800 MHz, and for every band that it
       can end on, out to a band on each side whose held frequency lies outside the
       search's window
   * - band ends
     - model_ring_ends_bNN
     - vint = 0.4 V and vdd - 0.4 V in the band that the search leaves for 700 MHz,
       scaled to every other band by its held frequency
   * - tuning curve, K_I
     - model_curve_bNN
     - vint 50 mV apart up to vdd/2 + 0.1 V and no more than 200 mV apart above, from
       0.1 V below to 0.1 V above the band's lock points (at least 0.3 V and five
       points), with vprop at vdd/2, less the points that no lock point reads in a band
       that the search does not leave (see Tuning curve)
   * - K_P
     - model_curve_bNN
     - central difference of +-50 mV on vprop, at curve points no more than 0.3 V
       apart, where the mean of the pair is the curve's point
   * - calibration frequencies
     - model_curve_bNN
     - vint at V_mid (vdd/2) with vprop at vref + I_P,UP R_P and vref - I_P,DN R_P, and
       the held frequency (vprop at vref) from the band's coarse point at V_mid moved by
       K_P (vref - vdd/2)
   * - charge a cycle at zero detector error and charge gain of each pump
     - model_offsets
     - only where a loop at one lock point is run on its own (the closed-loop bench),
       see Pump offsets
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

The mean of a K_P pair lies K_PP (50 mV)^2 / 2 above the curve, where K_PP is the
curvature along vprop. The calibration swings of the CI run of commit 196d988 give
K_PP of 11 to 166 MHz/V^2, so the mean reads at most 0.21 MHz high, which moves a
lock point by at most 0.8 mV.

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
band that no search can choose for a target is not. A band that the search
chooses for a target gets its curve from V_mid to the lock point as well.

The bank scales a band's whole curve. At ff_n40C_1v89 the three coarse points of
bands 0 to 8 keep the same ratio to band 8 within 0.35 %, and the lock point of
every curved band, placed from another band's curve scaled by the ratio of their
held frequencies, lies within 1.3 mV of its own (run of commit 8391890 named under
Run time). The ends of the control range are therefore measured in one band only.
A band whose scaled ends come within 2 % of a target counts as reaching it, and
one that then does not reach it gets no lock point there.

The range of a curve is set from the chord through the coarse points. A band's
flat bottom keeps its curve below the chord, so a target below the held frequency
can lock anywhere from the chord's estimate up to V_mid, and the curve covers all
of it. Above V_mid the curve bends gently and the chord's estimate lies at most
60 mV above the lock point in the CI run of commit 196d988. Above the knee, where
the grid is 200 mV wide, the grid point beyond each end is added when the end
would stop short of the estimate. A curve that still misses a target is measured
again out to the end of the control range.

In a band that the search does not leave for any target, nothing but the loop
rows reads the curve, and they read the cubic on the interval that holds the
lock point, which rests on that interval's ends and one grid point beyond each.
Such a band's lock point is placed first from the nearest curve already measured
that reaches the scaled target. Its curve then keeps the grid points that the
cubic reads with the lock point moved by up to 20 mV either way, and every K_P
pair. The lock point, K_I and K_P are then those of the whole grid. A lock point
that lands beside a point left out has the whole curve measured again.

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

GAIN_TARGET is 330, which encodes K_P I_P R_P / N = 2 pi 0.509 MHz at CAL_CODE 5. The
table below gives every lock point that the band search can end on, with its
closed-loop bandwidth and phase margin at codes 2 to 4, at the three sign-off corners
and at fast transistors, 125 C and 1.71 V with the ff corner's passives, where the
bias current is highest. A code is allowed where the loop lies within 0.7 to 1.6 MHz
with at least 50 degrees. The window is the range of GAIN_TARGET in which every code
that the count quantisation can give is allowed. The figures are from the model bench
runs under Results (commit 6777bea), read by ``python3 tools/design_point.py`` on the
four run folders, which applies the loop formula to each run's model_blocks.csv,
model_loops.csv and model_calibration.csv.

.. list-table::
   :header-rows: 1

   * - Corner
     - Band
     - Target (MHz)
     - Code 2 (MHz, deg)
     - Code 3 (MHz, deg)
     - Code 4 (MHz, deg)
     - Codes at 330
     - GAIN_TARGET window
   * - tt_27C_1v80
     - 9
     - 600
     - 0.825, 50.2
     - 1.086, 58.1
     - 1.385, 59.7
     - 3
     - 174 to 495
   * - tt_27C_1v80
     - 11
     - 700
     - 0.831, 50.8
     - 1.100, 58.4
     - 1.405, 59.8
     - 3
     - 170 to 487
   * - tt_27C_1v80
     - 12
     - 800
     - 0.743, 49.4
     - 0.965, 58.4
     - 1.226, 60.9
     - 3
     - 278 to 587
   * - tt_27C_1v80
     - 13
     - 800
     - 0.645, 77.0
     - 1.062, 71.5
     - 1.484, 66.5
     - 3
     - 303 to 526
   * - ss_125C_1v71
     - 12
     - 600
     - 0.913, 52.7
     - 1.243, 55.6
     - 1.564, 54.0
     - 3
     - 198 to 568
   * - ss_125C_1v71
     - 14
     - 700
     - 1.057, 54.4
     - 1.454, 54.6
     - 1.815, 51.6
     - 2, 3
     - 204 to 459
   * - ss_125C_1v71
     - 15
     - 800
     - 1.028, 55.6
     - 1.426, 55.4
     - 1.787, 52.3
     - 2, 3
     - 200 to 451
   * - ff_n40C_1v89
     - 0
     - 600
     - 0.639, 43.5
     - 0.770, 56.2
     - 0.937, 62.6
     - 3, 4
     - 242 to 685
   * - ff_n40C_1v89
     - 1
     - 600
     - 0.740, 44.2
     - 0.906, 56.2
     - 1.116, 61.8
     - 3
     - 256 to 532
   * - ff_n40C_1v89
     - 2
     - 600
     - 0.761, 50.2
     - 0.974, 60.6
     - 1.236, 64.1
     - 3
     - 158 to 546
   * - ff_n40C_1v89
     - 4
     - 700
     - 0.731, 43.7
     - 0.891, 55.9
     - 1.093, 61.6
     - 3
     - 248 to 613
   * - ff_n40C_1v89
     - 5
     - 700
     - 0.770, 49.2
     - 0.979, 59.9
     - 1.237, 63.6
     - 3
     - 265 to 557
   * - ff_n40C_1v89
     - 6
     - 800
     - 0.658, 43.2
     - 0.794, 55.9
     - 0.966, 62.2
     - 3, 4
     - 242 to 602
   * - ff_n40C_1v89
     - 7
     - 800
     - 0.763, 46.0
     - 0.948, 57.6
     - 1.179, 62.4
     - 3
     - 258 to 543
   * - ff, 125 C, 1.71 V
     - 4
     - 600
     - 1.024, 52.0
     - 1.381, 58.8
     - 1.784, 59.4
     - 2
     - 210 to 470
   * - ff, 125 C, 1.71 V
     - 5
     - 600
     - 1.225, 51.9
     - 1.669, 57.1
     - 2.139, 56.6
     - 2
     - 222 to 356
   * - ff, 125 C, 1.71 V
     - 6
     - 600
     - 1.302, 58.3
     - 1.865, 59.3
     - 2.416, 56.5
     - 2
     - 230 to 369
   * - ff, 125 C, 1.71 V
     - 7
     - 700
     - 1.020, 52.1
     - 1.376, 58.9
     - 1.778, 59.5
     - 2
     - 208 to 467
   * - ff, 125 C, 1.71 V
     - 8
     - 700
     - 1.300, 54.2
     - 1.806, 57.5
     - 2.319, 56.0
     - 2
     - 225 to 362
   * - ff, 125 C, 1.71 V
     - 9
     - 800
     - 1.060, 52.1
     - 1.435, 58.6
     - 1.853, 58.9
     - 2
     - 212 to 479
   * - ff, 125 C, 1.71 V
     - 10
     - 800
     - 1.289, 53.6
     - 1.782, 57.4
     - 2.286, 56.1
     - 2
     - 224 to 362

Every window contains 303 to 356, and 330 lies in its middle, 8 % from either end.
The lower end is set by band 13 at 800 MHz at tt_27C_1v80, whose lock point lies in
the flat bottom of the band, and the upper end by band 5 at 600 MHz at ff, 125 C,
1.71 V, where code 3 reads 1.669 MHz. The lowest bandwidth is band 0 at 600 MHz at
ff_n40C_1v89 (0.770 MHz at code 3), the highest band 14 at 700 MHz at ss_125C_1v71
(1.454 MHz at code 3), and the lowest margin band 5 at 600 MHz at ff, 125 C, 1.71 V
(51.9 degrees at code 2).

The calibration sets K_P I_P R_P but not the integral path, so the loop's zero,
K_I I_I / (2 pi C_I K_P I_P R_P), follows I_I / C_I at a calibrated crossover. The bias
current, and I_I with it, runs from 10.1 to 10.5 uA at the sign-off corners but 16.2
uA at ff, 125 C, 1.71 V, where C_I is also low, so I_I / C_I there is 1.8 times its
value at tt. cp_i gives 1.5 uA, which keeps band 5 at 600 MHz at that crossing at 51.9
degrees at code 2. The swing's secant reads K_P at 0.68 to 0.74 of its slope at V_mid
at that crossing and at 0.73 at ss_125C_1v71, so the reading does not set the
difference between them.

Lock time
---------

Lock time runs from reset to the lock detector's flag at 600, 700 and 800 MHz.
The sequencer part is counted in reference cycles from the RTL's localparams:

    2 + BIAS_WAIT + 1 + PRESET_HOLD + 4 (BAND_SETTLE + SEARCH_WINDOW + 3) + 1
      + 2 (GAIN_SETTLE + GAIN_WINDOWS GAIN_WINDOW + 1) + (CODE_STEPS + 3) + GAIN_SETTLE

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
divider edge is late.

The optional ``frequency_error`` (relative, positive when the oscillator is fast,
default 0) starts the oscillator that far from the frequency that holds the loop
at the step, as in a transistor run released from a preset vint whose curve is off
by that much. It is added to the integral node, so C_I returns a charge of
frequency_error f_out C_I / K_I over the response.

With ``released=True`` the loop does not start from its own lock. Its filter
and phase are set to rest at the step, as after the sequencer's preset hold, in
which C_I holds the lock voltage, vprop rests at the filter reference and the
pumps are off. The error at the step is then the step alone, and a loop with pump
offsets moves from there to their balance point with the loop zero's time
constant.

Pump offsets
------------

The transistor pumps are not balanced at zero detector error. Their switch charge
and the reset overlap leave a net charge in every cycle, so the loop settles at
the error where cp_i's charge is zero (its balance point). The block pump figures
above are DC currents and do not contain this charge.

``model.measure_offsets(corner, found, band, target, code)`` measures it in the
run model_offsets. The transistor detector, cp_i, cp_p at the given I_P code, the
bias and the filter are driven by a 100 MHz reference and a divider edge through
50 ohm, with C_I started at the band's lock voltage for the target. The divider
edge comes at zero error for 11 cycles, then 40 ps late for 11 and 40 ps early for
11. The net charge of each pump is read by .meas over the last 8 cycles of each
error, half a period either side of the reference edges. The charge at zero error
is the first reading, the charge gain is the difference of the late and early
readings over 80 ps, and the balance point is the first over the second. A gain
that is not positive (swapped edges or a pump that did not start) stops the run.
The run takes about 25 CPU seconds.

The charge at zero error is the small difference of two overlap pulses, so the run
uses reltol 3e-5 and a 50 ps step cap. At tt_27C_1v80 (band 11 at 1.0633 V, code
3) cp_i read -0.102 fC a cycle at reltol 1e-4 and 100 ps, -0.152 fC at 3e-5 and
50 ps and -0.153 fC at 1e-5 and 20 ps. With 6 settling and 16 counted cycles at
reltol 1e-4 it read -0.101 fC, so the counted cycles are long enough.

The loop built at that code then carries, for each pump, the charge a cycle that
places the model pump's balance point where the transistor pump's lies (the
balance point times the model's UP current where the divider must lag, and its DN
current otherwise). This charge replaces the overlap's mismatch charge, which the
run already contains. A loop built at another code stops with an error.

The closed-loop bench makes this run at its own lock point and prints its figures
(model_charge_i_fc, model_gain_i_ua and model_balance_i_ps, and the same for cp_p).
The model bench makes no offset run, so its loops keep the overlap's mismatch
charge.

Comparison with the transistor loop
-----------------------------------

The closed-loop bench compares the model with the whole transistor loop over
that run's cycles after the phase step (row model_agreement).
``model.loop.driven_response(loop, y, frac, divider_start, step_s,
frequency_error)`` runs the loop that ``build_loop`` gives for the run's band and
code, released from rest at the first reference edge after the step with the run's
held frequency error. Its divider runs the modulator sequence that the
co-simulated logic produced in that run, aligned to the reference edges, from the
divider phase that the run had before the first compared cycle. Another slice of
the same sequence moves the oscillator by up to 0.57 MHz over ten cycles, against
the step's 0.72 MHz, so the model must run the run's own.

For this comparison the loop is also described within a reference cycle. The
proportional filter is the whole transimpedance vprop / i(vpf) of the
corner's filter run (model_lpf, 30 kHz to 30 MHz), fitted by
``model.loop.fit_transimpedance`` as a second-order over a fourth-order
polynomial in s and scaled to R_P at DC. The fit must keep its poles and zeros in
the left half-plane and lie within 5 % of every point. The two fitted poles hold
below 2 MHz, where the bandwidth and margin are decided, but at ss_125C_1v71 they
miss the transimpedance by up to 41 % from 2 to 30 MHz, and vprop follows that
range within a cycle (failure note "Model frequency off the transistor loop's
within a cycle"). The pumps' charge lands as the detector's pulses in time: UP or
DN alone from the earlier edge to the later one, then both pumps through the
reset overlap, each integrated exactly. DN from an early divider edge therefore
starts in the cycle before the reference edge, up to 1.4 ns early. The charge a
cycle at zero error from the offset run is spread over the overlap. The model
bench's own loops keep the two poles and land each charge as an impulse at the
reference edge.

The record is taken from the run as follows. Each reference edge after the step is
paired with its nearest divider edge, and the paired edges must be successive. The
modulator's divider phase at each divider edge comes from the d bits (see the
Closed-loop bench document), and y for the cycle that ends at a divider edge is
that phase's step there plus F/127, which must be a whole number.

.. list-table::
   :header-rows: 1

   * - quantity
     - transistor run
     - model
   * - corrected error at reference edge k
     - divider edge less reference edge, less the modulator's divider phase
     - raw error less the divider phase that y gives
   * - frequency deviation in cycle k
     - mean fvco frequency from reference edge k to k + 1 (edge count interpolated
       between fvco edges), less the target
     - excess phase gained from edge k to k + 1, times f_ref

Each quantity's largest difference over the cycles is taken as a share of the
run's own peak of that quantity, and model_error_pct is the larger of the two. The
corrected error alone is not enough, because over ten cycles it moves by only 10 to
16 % of the step when the loop gain is halved, while the frequency deviation moves
with the gain from the first cycle.

The bench writes the compared cycles (corrected error, frequency deviation and y),
the y and divider phase before them, the step, the held frequency error and the
model loop's parameters, the transimpedance's coefficients included, to
model_cycles.txt in its run folder. One such file for each corner is kept as
tests/cases/model-cycles-transimpedance-CORNER.txt, with the commit and run that
wrote it and the command that writes it again, and tests/test_model_agreement.py
runs the model against each. The model as built must agree within 20 %. With K_P
and K_I both halved or both doubled, or with the sequence one cycle late, it must
miss by more than 20 % at every corner, and with the two poles in place of the
transimpedance it must agree less well.

The records come from the loop bench of commits 283f2c5 (ss) and 38e131e (tt,
ff), run as ``signoff sim signoff/gonlane.toml loop --corner CORNER -j 1 --out
build/signoff/loop-C-transimpedance`` with C the corner shortened to tt or ff (at
ss the folder is loop-ss-transimpedance-record). Each run covers ten cycles. Each
figure is the corrected error's share and the frequency deviation's share, in % of
the run's own peak.

.. list-table::
   :header-rows: 1

   * - model
     - tt_27C_1v80
     - ss_125C_1v71
     - ff_n40C_1v89
   * - as built (model_error_pct)
     - 1.92, 12.20
     - 2.35, 13.91
     - 5.02, 14.78
   * - K_P and K_I halved
     - 9.42, 44.94
     - 11.32, 43.56
     - 11.10, 40.16
   * - K_P and K_I doubled
     - 22.01, 105.96
     - 27.38, 105.16
     - 33.46, 112.58
   * - K_P alone halved
     - 7.88, 38.29
     - 9.44, 36.53
     - 9.20, 34.30
   * - sequence one cycle late
     - 10.66, 71.03
     - 13.83, 74.43
     - 19.15, 86.07
   * - two fitted poles in place of the transimpedance
     - 2.26, 19.30
     - 2.09, 27.70
     - 4.87, 20.33
   * - run's peak frequency deviation (MHz)
     - 0.960
     - 1.110
     - 1.423

The corrected error alone would pass the halved loop and K_P alone halved at every
corner. The frequency deviation separates every wrong model by more than 20 %, and
the model as built meets the row at every corner.

The earlier records, tests/cases/model-cycles-CORNER.txt, come from the loop bench
of commits 9737929 (tt, the whole 2.0 us run of 199 cycles) and 9dbc488 (ss, ff),
before cp_i's follower tail and the modulator join were mended. They carry no
transimpedance, so the model runs them with the two poles, and they read 21.17 %
(tt), 39.45 % (ss) and 16.75 % (ff). The tt and ss records stay as listed misses.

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
     - held frequencies and band ends (measured or scaled), curve points and K_P
       points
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
CORNER -j 1`` on the schematics of commit 6777bea, one corner a run, and for the
crossing ``signoff sim signoff/gonlane.toml model --corner ff_n40C_1v89 --at temp=125
--at vdd=1.71 -j 1``. The CPU time of each run is in the CPU document, from the CI
run.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_27C_1v80
     - ss_125C_1v71
     - ff_n40C_1v89
     - ff, 125 C, 1.71 V
     - Limit
   * - bw_min_mhz
     - 0.965
     - 1.028
     - 0.770
     - 1.020
     - at least 0.7
   * - bw_max_mhz
     - 1.100
     - 1.454
     - 0.979
     - 1.302
     - at most 1.6
   * - pm_min_deg
     - 58.1
     - 54.4
     - 55.9
     - 51.9
     - at least 50
   * - lock_time_us
     - 15.89
     - 16.54
     - 15.89
     - 15.25
     - at most 20
   * - frac_spur_dbc
     - -64.0
     - -65.6
     - -61.6
     - -62.2
     - at most -40 (stretch)
   * - jitter_rms_ps (estimate)
     - 10.3
     -
     -
     -
     - at most 15
   * - fom_db (estimate)
     - -213.3
     -
     -
     -
     - at most -201 (stretch)
   * - I_P code at 600, 700, 800 MHz
     - 3, 3, 3
     - 3, 2, 3
     - 3, 3, 3
     - 2, 2, 2
     - 1 to 15
   * - loops checked (lock point and code)
     - 4
     - 5
     - 9
     - 7
     -

The I_P code row gives the code of the nearest whole count difference (model.calibrated_code),
and the loops checked hold every code that the quantisation can give. At tt_27C_1v80 the
jitter estimate is worst at code 3 and F = 1 (ring 7.7 ps, pumps 5.3 ps, filter 3.6 ps,
modulator 2.1 ps, folding 0.4 ps). The lock time is set by the sequencer's 12.06 us up to
loop_en. Acquisition then takes 3.2 to 3.8 us at tt_27C_1v80 and ff_n40C_1v89 and up to
4.5 us at ss_125C_1v71, of which 3.2 us is the lock detector's five windows. The largest
move of a lock point with every other grid point left out is 1.09, 0.40 and 1.22 mV at the
three corners and 0.76 mV at the crossing.

Run time
--------

A ring run costs about 500 time steps a point times the ratio of its fast to its
slow frequency bound, because each point holds ten cycles at the slow bound and the
time step gives 50 steps a cycle at the fast bound. The bench keeps both factors
small and makes no ring run that no figure reads:

* Every band that the search tries or can end on gets one run of one point, its
  held frequency. The first (band 8) is bounded by 300 MHz and 1.5 GHz, and every
  later one by the nearest band measured, scaled by the bank's steps of 1.04 to 1.15
  a band, with 10 % of room. A run that finds a point above its fast bound is made
  again with the bound 10 % above that point, and a run that counts too few cycles
  is made again with the widest bounds.
* The ends of the control range are measured in one band and scaled to the others
  (see Tuning curve).
* The curve run takes the held frequency from the band's held run instead of
  measuring it again, and each K_P pair stands for the curve point at its vint.
* A curve below the held frequency reaches V_mid in its first run. In the CI run of
  commit 196d988 three curves were measured twice, two of them out to the top of the
  control range.
* In a band that the search does not leave, the curve keeps only the grid points
  that its lock point reads and the K_P pairs (see Tuning curve).
* The ring noise at the 16 bias points comes from one ring whose node holds are moved
  between the noise analyses. The earlier deck held 16 rings, and each of its 16
  analyses computed the noise of all of them. The new deck gives the spectra of the
  CI run of commit 196d988 at tt_27C_1v80 to every printed digit, in 1.7 s instead
  of about 200 s.

With the model of commit d65c328 the three corners took 23.0 CPU minutes, against
47 wall minutes in the CI run of commit 196d988. The ss_125C_1v71 run was made
again with the walk and curves of commit 0b37c20 (model/ring.py and
model/measure.py, the rest as above) and took 5.5 CPU minutes against 4.5. The two
runs place every lock point within 0.1 mV of each other and read K_I within 1.8 %.

.. list-table::
   :header-rows: 1

   * - Figure at ss_125C_1v71
     - Walk and curves of commit 0b37c20
     - Commit d65c328
   * - bw_min_mhz
     - 1.147
     - 1.148
   * - bw_max_mhz
     - 1.586
     - 1.581
   * - pm_min_deg
     - 52.67
     - 52.88
   * - lock_time_us
     - 15.65
     - 15.65
   * - frac_spur_dbc
     - -63.11
     - -63.15

The walk of commit 8391890 measured three points in every band from band 8 out to
the first band on each side that missed the span, although only the curved bands
read the ends. At tt_27C_1v80 this took 222 s of the bench's 10.2 CPU
minutes, band 8 alone 69 s with its wide bounds. The held runs and the one run at
the ends took 46 s. The table compares the bench of commit 8391890 with that of
commit a17791e, each run once as

.. code-block:: sh

   /usr/bin/time -f "%U %S %e" taskset -c 1 signoff sim signoff/gonlane.toml model \
       --corner CORNER -j 1 --out build/signoff/NAME

with NAME model-CORNER-before and model-CORNER-held-walk, CORNER shortened to
ff, tt or ss. At tt_27C_1v80 the earlier bench stops in its noise runs on
commit 8391890 (failure note "Model noise runs under KLU"), so its run was made on
commit cdbd6a5 with model/measure.py and model/bench.py of commit 8391890. The
ss_125C_1v71 run was made on commit ff9c64f with the same two files, which give
the walk and curves of commit 8391890 there. The time steps are the transient points that the ring runs (band and curve runs) wrote,
which do not depend on the machine's load.

.. list-table::
   :header-rows: 1

   * - Figure
     - ff_n40C_1v89, 8391890
     - ff_n40C_1v89, a17791e
     - tt_27C_1v80, 8391890
     - tt_27C_1v80, a17791e
     - ss_125C_1v71, 8391890
     - ss_125C_1v71, a17791e
   * - bw_min_mhz
     - 0.9458
     - 0.9461
     - 0.9632
     - 0.9628
     - 1.148
     - 1.146
   * - bw_max_mhz
     - 1.396
     - 1.397
     - 1.204
     - 1.203
     - 1.581
     - 1.581
   * - pm_min_deg
     - 57.6
     - 57.61
     - 54.97
     - 54.98
     - 52.88
     - 52.88
   * - lock_time_us
     - 15.96
     - 15.96
     - 15.89
     - 15.89
     - 15.89
     - 15.89
   * - frac_spur_dbc
     - -61.65
     - -61.65
     - -63.96
     - -63.96
     - -63.14
     - -63.15
   * - ip_code at 600, 700, 800 MHz
     - 4, 4, 4
     - 4, 4, 4
     - 3, 3, 3
     - 3, 3, 3
     - 3, 3, 3
     - 3, 3, 3
   * - jitter_rms_ps
     -
     -
     - 12.87
     - 12.91
     -
     -
   * - fom_db
     -
     -
     - -211.4
     - -211.3
     -
     -
   * - band runs (time steps)
     - 9 (28769)
     - 9 and one at the ends (11794)
     - 8 (26512)
     - 7 and one at the ends (10721)
     - 7 (23213)
     - 6 and one at the ends (9034)
   * - curve runs (points, time steps)
     - 6 (71, 50411)
     - 6 (63, 44798)
     - 4 (47, 32568)
     - 4 (47, 32568)
     - 4 (54, 37338)
     - 4 (54, 37338)
   * - CPU minutes (user and system)
     - 13.0
     - 11.8
     - 10.2
     - 8.1
     - 6.9
     - 5.5

The ring runs' time steps fell by 28 % at ff_n40C_1v89, 27 % at tt_27C_1v80 and
23 % at ss_125C_1v71. The CPU time at ff_n40C_1v89 fell by less, because the
machine ran slower during the later run: the curve of band 5, the same 9 points and
6284 time steps in both runs, took 52 s in the first and 71 s in the second. At
tt_27C_1v80 the search needs no run of band 7, and at ss_125C_1v71 none of band 10.
At both corners no curve loses points, because every curve that reaches back to
V_mid belongs to a band that the search leaves for its target.

Every lock point moved by at most 0.3 mV, K_P by at most 0.2 % and K_I by at most
0.8 %, which is the scatter of the ring runs themselves (their time steps and
windows changed with the new bounds, and a held frequency now comes from the first
point of a run). No I_P code changed. The jitter estimate rose from 12.87 to
12.91 ps, the ring's share from 10.94 to 10.98 ps, with K_P and K_I of band 11 at 700 MHz
0.2 % higher and the impulse-sensitivity run 10 uV lower in vint. The placement
check reads 4.5 mV at ff_n40C_1v89 against 1.9 mV, because it leaves out every
other point of what a curve holds, and the curves of bands 1 and 4 now hold their
lock point's neighbours and the K_P pairs alone.

The fault circuit_model_cpi_source_length reruns this bench at tt_27C_1v80, so it
costs what the bench costs there. With the bench of commit a17791e the faulted
copy printed jitter_rms_ps 72.7, pm_min_deg 37.16 and frac_spur_dbc -18.54, and the
jitter row failed (``signoff run signoff/gonlane.toml --only faults -j 1 --out
build/signoff/faults-model-held-walk``, stopped after the faulted runs, before the
clean reference run of every row).
