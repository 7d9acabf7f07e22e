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
       table of the band's curve and K_P linear between its measured points; fvco through a dac_bridge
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

The target is N = 7, F = 37 (729.134 MHz), the same at every corner. The bench walks the bands from
the reset band with three-point ring runs and takes the band whose frequency with C_I at V_mid lies
nearest the target, as the band search leaves it. For that band it runs the pump, filter and curve
measurements of the model and takes the I_P code that the gain calibration chooses
(model.measure.calibrated_code) and the lock voltage of the target on the curve. A second ring run of
five points about the lock voltage (vint and vprop each 50 mV either side) checks the curve, and a
short mmd run at the target gives the divider's timing.

The logic is reset and written through a d_source table: IP, NINT, FRAC and BAND on reference edges 3
to 6, and CTRL with enable, frac_en, preset and start on edge 7. The sequencer holds the filter preset
for its 32 cycles with loop_en low, starts the modulator 8 cycles before the end, and raises loop_en.
C_I is given the lock voltage as its initial condition. A preset start leaves the filter alone through
the hold, so the loop is released at the lock voltage with the curve's own error, and the bench prints
vint at the release (vint_release_v). The results below come from runs made before that change, when
the hold pulled C_I to V_mid (see doc/failures/settle-preset-hold.rst).

A first run stops a few reference cycles after the release. It gives the divider edge nearest the
first reference edge after the release, less the modulator's own divider phase (tools/loopmeas.py). The main run is
the same deck, identical up to the move, except that the reference edges before the release edge are
moved in steps of at most 2.5 ns, while the detector is still held in reset, so that the release edge
leads that corrected divider edge by 300 ps. The run then settles for 7 us.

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
commit c5566cf, run one corner after another on a machine shared with other simulations (load average
5 to 7). The CPU minutes are the bench's own figure, which includes every fitting run.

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
     - 11, 4
     - 1.064, 0.900
     - 70.2
     - 8.2
     - 1
     - 4.47
     - 3.87
     - 7.9
   * - ss_125C_1v71
     - 14, 3
     - 0.838, 0.854
     - 62.6
     - 13.1
     - 1
     - 3.19
     - 1.47
     - 6.8
   * - ff_n40C_1v89
     - 4, 4
     - 0.959, 0.943
     - 95.4
     - 7.7
     - 1
     - 3.19
     - 1.48
     - 9.5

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
     - 443
     - 0.02
     - 0.61
     - 0.55
     - 238.4
     - 0.91
   * - ss_125C_1v71
     - 98
     - 1.32
     - 0.49
     - 16.0
     - 309.9
     - 1.02
   * - ff_n40C_1v89
     - 339
     - 0.58
     - 0.53
     - 11.6
     - 185.7
     - 0.83

wrong_counts was 0 in every run. At tt the whole check run reads 200 to 440 ppm above the curve run,
its centre point included, which is the scatter between two runs of the ring rather than an error of
the tables. At ff the check differs most at vprop 50 mV either side of vprop_0 (339 ppm).

Run time
--------

A 100 ns slice was timed at tt_27C_1v80 before the bench was finished, with the first logic and a
50 ps maximum step: the closed loop took 11.5 s of ngspice time for each 100 ns, against 3.2 s for
each 100 ns before the release. Most time points come from the oscillator's edges, which the analog
solver must stop at. With a 200 ps
maximum step the same run took 23 % less, and the detector errors moved by at most 2 ps, so the bench
uses 200 ps. The only adc_bridge inputs are the logic's clocks, whose time-step jitter reaches no
edge that the detector or the divider stand-in sees. Of the totals above, the fits (band walk, the model's block runs for the band, the check
and divider runs) take about 4 to 5 minutes and the 7.4 us main run about 2 to 3. The three corners
together took 24.2 CPU minutes.
