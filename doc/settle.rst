Settling bench
==============

The settling bench (benches/settle.py around the deck benches/settle.sp) is the settling run of the
specification's two-run form. It runs the loop at every corner from preset codes and a 300 ps phase
step until the logic's lock flag has risen and held. The detector, both pumps, the filter and the bias
are their transistor schematics from the corner's cell netlist, and the logic is the Verilator library
from ``make cosim`` in d_cosim, wired as in the IP top. The ring (ring8 with its buffers) and the
divider (mmd) are replaced by behavioural stand-ins that the bench fits to runs of those blocks which
it makes itself at the same corner. The stand-ins live in the bench only and are never part of the IP.

The transistor blocks are instantiated by port name from their subcircuit lines, so a port list that
changes is followed, and a port that nothing in the deck drives stops the bench.

Stand-ins
---------

.. list-table::
   :header-rows: 1
   :widths: 12 48 40

   * - Block
     - Stand-in
     - Fitted from
   * - ring8
     - XSPICE d_osc whose frequency is f(vint) + K_P(vint) (vprop - vprop_0), with f on a 5 mV PWL
       table of the band's curve and K_P linear between its measured points, and fvco through a dac_bridge
       with 30 ps edges
     - the band's tuning curve from the model's curve run (model/ring.py through tools/ringmeas.py)
   * - mmd
     - XSPICE d_state counter clocked by the oscillator. It loads D from the logic at the edge that
       starts a cycle, so D set after one divider edge counts in the cycle after the next, as in the
       divider, and holds fout high for one oscillator period. Its output goes through a dac_bridge and
       200 ohm to the detector and the logic
     - delay from fin to fout and the 20 to 80 % edges of a short mmd run at the target, ratios 4 to 11

A ratio outside 3 to 12 is clamped by the stand-in, so it shows up as a divider cycle whose count
differs from the d bits. The ring's input capacitance on vint and vprop and its phase noise are not
modelled.

Sequence
--------

The target is N = 7, F = 37 (729.134 MHz), the same at every corner. The bench chooses the band by
the logic's own search (section Band search below), with one ring run a band at vint and vprop of
V_mid. The first run has its time step set for 1.5 GHz. Each later run has its window and time step
set for 0.6 to 1.5 times the frequency that the nearest band measured so far predicts, and a run that
finds too few cycles is made again with the default window.

For the chosen band the bench calls the model's block measurement (model.measure.measure_blocks),
which makes its own three-point and curve runs of that band as well as the pump and filter runs. It
takes the I_P code that the gain calibration chooses (model.measure.calibrated_code) and the lock
voltage of the target on the curve. A second ring run of five points about the lock voltage (vint and
vprop each 50 mV either side) checks the curve, and a short mmd run at the target gives the divider's
timing.

The logic is reset and written through a d_source table: IP, NINT, FRAC and BAND on reference edges 3
to 6, and CTRL with enable, frac_en, preset and start on edge 7. The sequencer holds loop_en low for
its 32-cycle preset hold, starts the modulator 8 cycles before the end, and raises loop_en. C_I is
given the lock voltage as its initial condition. A preset start leaves the filter alone through the
hold, so the loop is released at the lock voltage with the curve's own error, and the bench prints
vint at the release (vint_release_v). Earlier the hold pulled C_I to V_mid (failure note "Settling run
released from V_mid").

A first run stops a few reference cycles after the release. It gives the divider edge nearest the
first reference edge after the release, less the modulator's own divider phase (tools/loopmeas.py).
The main run is the same deck, identical up to the move, except that the reference edges before the
release edge are moved in steps of at most 2.5 ns, while the detector is still held in reset, so that
the release edge leads that corrected divider edge by 300 ps. The run then goes on for 4.6 us after
the phase step.

The lock detector judges windows of 64 reference cycles, so the flag rises five windows after the
release at the earliest (3.19 us after the step), and two more windows have been judged by 4.47 us.
The run is taken as settled when both of the following hold:

- the lock flag has been high for at least two windows (1.28 us) at the end of the run,
- the last 8-cycle mean error above 200 ps (settle_us) comes before the last microsecond, which the
  lock figures read.

A run that fails either test is made again for 7 us, and the figures of that run are printed, so a
loop that locks late is judged over the same length as before.

Band search
-----------

Every bench and the model choose a band by one function, model/bandwalk.py, which repeats the
sequencer's search (rtl/seq.sv) on a frequency or a monitor count a band, with C_I at V_mid and the
pumps off. The search is binary from band 8, one band code bit a trial, and a band whose value lies at
or below the target keeps its bit. Band 0 is never a trial, so it is measured last when every trial was
too fast. The band left is the one tried nearest the target, the first tried on a tie, and the search
fails (cal_fail) when that band lies further than 1/16 of the target away. The window of 1/16 is the
sequencer's BAND_WINDOW, read from the RTL with the other counts (model/sequence.py).

The tests in tests/test_bandwalk.py run the logic's search in Icarus on seven tables of held
frequencies (testbench tests/cases/band_search_tb.sv) and compare its band and cal_fail with the
function's. Three walks by other rules disagree with the logic on at least one table: steps of whole
11 % band ratios from band 8 until the step rounds to 0 (the loop bench's earlier walk, which took band
5 on its knee at ff where the search takes band 4), the nearest of all 16 bands, and the binary search
without the band 0 trial.

Figures
-------

The lock figures come from the loop bench's own measurement (tools/loopmeas.py) over the last
microsecond. The fit figures judge the stand-ins.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Meaning
   * - phase_error_ps
     - largest 8-cycle mean of the detector error less the modulator's own divider phase (row
       lock_every_corner)
   * - phase_error_raw_ps
     - the same without the modulator phase taken out
   * - freq_error_ppm
     - mean oscillator frequency against (N + F/127) times the reference (row
       lock_every_corner_frequency)
   * - lock_detect
     - 1 if locked rose and stayed high to the end (row lock_flag)
   * - lock_rise_us
     - time from the phase step to the last rise of locked, -1 if it is low at the end
   * - settle_us
     - time from the step to the last 8-cycle mean above 200 ps
   * - wrong_counts
     - divider cycles whose oscillator count differs from the d bits
   * - vint_preset_v, vint_release_v
     - lock voltage on the curve, and vint at the phase step
   * - ring_fit_error_ppm
     - largest difference of the stand-in's frequency from the five check points
   * - ring_kint_error_pct, ring_kprop_error_pct
     - K_I and K_P of the curve at the lock voltage against the check run's differences
   * - ring_model_error_ppm
     - mean frequency of the stand-in's edges over the last microsecond against its tables for the
       recorded vint and vprop
   * - divider_delay_ps, divider_model_error_ps
     - fitted delay of the divider, and the largest difference of the stand-in's delay from it
   * - cpu_minutes
     - CPU time of the bench and its simulations

Results
-------

Each row is from ``signoff sim signoff/gonlane.toml settle --corner CORNER -j 1`` on the schematics at
commit 00dd48a (the tt and ss runs were made at 69abd22 and 17ab249, which change only documents),
run one corner after another on a machine shared with other simulations (load average 3 to 5). The
CPU minutes are the bench's own figure, which includes every fitting run.

.. list-table::
   :header-rows: 1

   * - Corner
     - Band, I_P code
     - vint lock, release (V)
     - phase_error_ps
     - freq_error_ppm
     - lock_detect
     - lock_rise_us
     - settle_us
     - CPU minutes
   * - tt_27C_1v80
     - 11, 3
     - 1.065, 1.064
     - 68.3
     - 15.3
     - 1
     - 3.19
     - 0.47
     - 5.7
   * - ss_125C_1v71
     - 14, 3
     - 0.840, 0.839
     - 73.7
     - 1.2
     - 1
     - 3.19
     - 0.41
     - 5.8
   * - ff_n40C_1v89
     - 4, 4
     - 0.959, 0.957
     - 93.6
     - 11.7
     - 1
     - 3.19
     - 0.41
     - 6.9

.. list-table:: Fit figures of the same runs
   :header-rows: 1

   * - Corner
     - ring_fit_error_ppm
     - ring_kint_error_pct
     - ring_kprop_error_pct
     - ring_model_error_ppm
     - divider_delay_ps
     - divider_model_error_ps
   * - tt_27C_1v80
     - 491
     - 0.14
     - 0.87
     - 0.62
     - 238.4
     - 0.92
   * - ss_125C_1v71
     - 119
     - 1.35
     - 0.60
     - 7.4
     - 309.9
     - 1.03
   * - ff_n40C_1v89
     - 328
     - 0.66
     - 0.61
     - 11.8
     - 185.7
     - 0.84

wrong_counts was 0 in every run, and no run needed the 7 us repeat. The loop is released within
1.2 mV of the lock voltage at every corner. At tt the whole check run reads 220 to 490 ppm above the
curve run, its centre point included, which is the scatter between two runs of the ring rather than
an error of the tables. At ss and ff the check differs most at vprop 50 mV either side of vprop_0
(119 and 328 ppm).

The CPU minutes change with the machine's load. An earlier ss run with the same figures took 4.3 CPU
minutes, so the three corners take 16.9 to 18.4 CPU minutes. Before the change they took 23.7 (7.4 at
tt in the run named under Run time, and 6.8 at ss and 9.5 at ff in runs at commit c5566cf under a
load average of 5 to 7).

The bench with the search of model/bandwalk.py (commit 052fa9e, ``signoff sim signoff/gonlane.toml settle
--corner tt_27C_1v80 -j 1 --out build/signoff/settle-tt-band-search``) tried bands 8, 12, 10 and 11 at tt and
took band 11, as before. Every figure of the tt row above came out the same (68.321 ps, 15.278 ppm, lock_detect
1, lock_rise_us 3.1883, settle_us 0.47317), and the bench took 9.9 CPU minutes, against 5.7, on a machine
loaded by other jobs. ss and ff were not run again with the search. At ff the settling bench already took band
4, which the loop bench now takes too.

Run time
--------

Most time points of the main run come from the oscillator's edges, which the analog solver must stop
at, and most of its time goes to the transistor blocks around each reference edge. A 100 ns slice
timed at tt_27C_1v80 with the first logic took 11.5 s of ngspice time for each 100 ns of closed loop
with a 50 ps maximum step, against 3.2 s for each 100 ns before the release. A 200 ps maximum step took
23 % less and moved the detector errors by at most 2 ps, so the bench uses 200 ps. The only
adc_bridge inputs are the logic's clocks, whose time-step jitter reaches no edge that the detector or
the divider stand-in sees.

Two changes cut the bench's time by about a quarter:

- The band walk runs one point per band instead of three. Only the middle point chose the band, and
  the model's block measurement runs the chosen band's three points again, so the outer points served
  only to bound the next run.
- The main run goes on for 4.6 us after the phase step instead of 7 us.

.. list-table:: Minutes of each part at tt_27C_1v80, from the times of the runs' logs
   :header-rows: 1

   * - Part
     - 7 us run at commit fee133c
     - 4.6 us run at commit 69abd22
   * - band walk (settle_ring_b08, b11, b12)
     - 1.21
     - 0.47
   * - model's block runs (pumps, filter, model_ring_b11, model_curve_b11)
     - 1.73
     - 1.28
   * - ring check (settle_check_b11)
     - 0.32
     - 0.29
   * - divider run
     - 0.56
     - 0.75
   * - first run
     - 0.20
     - 0.26
   * - main run
     - 3.40
     - 2.66
   * - whole bench (cpu_minutes)
     - 7.43
     - 5.71

The first run was made under a load average of 1 to 4, the second under 3 to 5, which slows every
part by up to a third (the divider and first runs did not change).
The model's block runs got shorter through changes to the model itself, which this bench calls
unchanged. The main run simulates 5.0 us instead of 7.4 us and has 67,380 time points instead of
99,791.

The shorter run was judged on the 7 us run at tt_27C_1v80 made before the change
(``signoff sim signoff/gonlane.toml settle --corner tt_27C_1v80 -j 1`` at commit fee133c). Up to any
time a run is the same whatever its end, so that run was measured as if it had ended earlier.

.. list-table:: The 7 us run at tt_27C_1v80 read with an earlier end
   :header-rows: 1

   * - End after the step (us)
     - phase_error_ps
     - freq_error_ppm
     - lock_rise_us
     - settle_us
   * - 4.6
     - 67.2
     - 17.0
     - 3.19
     - 0.42
   * - 5.0
     - 62.6
     - 6.6
     - 3.19
     - 0.42
   * - 5.5
     - 61.2
     - 1.2
     - 3.19
     - 0.42
   * - 6.5
     - 65.8
     - 1.5
     - 3.19
     - 0.42
   * - 7.0
     - 69.6
     - 10.1
     - 3.19
     - 0.42

The lock flag stayed high to every end. From 2.8 us after the step on, the mean frequency over each
microsecond stays within 17 ppm of the target and vint within 0.1 mV of 1.0650 V, so the last
microsecond of a 4.6 us run reads the settled loop and its figures scatter as those of a longer run
do.

Two other cuts were tried on the decks of the same run and left out. A 400 ps maximum step gave 8 %
fewer time points (91,410 against 99,791) but no shorter run (207 s of ngspice time against 202 s).
The divider run with 40 steps a cycle instead of 60 took 32 s against 38 s and moved the fitted delay
by 0.02 ps, too small a saving to change the fit.

At ff_n40C_1v89, the bench's slowest corner, the parts took the wall seconds below in run settle-ff-before
(``taskset -c 3 /usr/bin/time -f "%U %S %e" signoff sim signoff/gonlane.toml settle --corner ff_n40C_1v89 -j 1
--out build/signoff/settle-ff-before`` at commit 8391890, on a core of its own of a machine shared with seven
other jobs). The bench took 10.8 CPU minutes.

.. list-table:: Wall seconds of each part at ff_n40C_1v89, from the times of the run folder's files
   :header-rows: 1

   * - Part
     - Seconds
   * - band search (settle_ring_b08, b04, b06, b05)
     - 120
   * - pumps and filter
     - 6
   * - model's coarse ring run and curve run of band 4 (9 points)
     - 88
   * - ring check (settle_check_b04)
     - 28
   * - divider run
     - 43
   * - first run (0.44 us, 17,761 iterations)
     - 15
   * - main run (5.01 us, 75,115 time points, 319,328 iterations)
     - 347

No run of the bench was cut. Each run feeds the deck or a figure: the check run gives the stand-in's fit figures,
the divider run its delay and edges, and the first run the reference's shift. The main run ends 0.13 us after the
flag has held for two windows at the earliest (4.47 us after the step), and the lock rows read its last
microsecond, so a shorter run would move the window that they read. The first run ends 20 ns after the
release edge that it must contain. The same deck of band 6 took 10.5 s in a loop bench run on the same core 40
minutes earlier and 43 s here, so these part times carry the machine's load, and the bench's time-out of 35
minutes is three times the 10.8 CPU minutes with a little to spare.
