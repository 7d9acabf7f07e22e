Closed-loop bench
=================

The loop bench (benches/loop.py around the deck template benches/loop.sp) runs the whole IP on transistors with the
logic co-simulated through d_cosim and Verilator, and a lane sampler on each of the eight phases. Every block in the
deck is its transistor schematic. The only XSPICE elements are the logic's bridges and the d_cosim instance. The
measurement is in tools/loopmeas.py, and every simulation goes through tools/spice.py.

The target is fixed at every corner: N = 7 and F = 37, so (N + F/127) times 100 MHz gives 729.134 MHz.

Presets
-------

The bench takes its presets from runs that it makes itself at the corner.

1. Band. The band search of the logic is repeated on ring runs of one point each (ring8 alone, vint and vprop at
   V_mid) by model/bandwalk.py, the one band walk of the settling bench and the model as well (section Band
   search of the Settling bench document). The loop bench therefore judges the band that the settling run locks.
2. Block figures. The model's measure_blocks gives the pumps, the fitted filter and that band's tuning curve. The
   lock voltage is where the curve reaches the target with vprop at the filter reference, and the I_P code is the
   one that the gain calibration chooses (model.calibrated_code). The model's offset run (model_offsets) then
   gives each pump's charge a cycle at zero detector error and its charge gain at that lock voltage and code.
3. C_I. A preset start leaves C_I alone through the sequencer's hold, so the deck gives it the lock voltage as its
   initial condition and the loop is released there.
4. Held frequency. A held run, which stops 2 ns after the last hold edge and so just past the release, shows the
   oscillator's frequency over the last 40 ns of the hold, where vint and vprop stand still, from a straight-line
   fit of its edge times. Up to its end it is the same deck as the alignment run (below). Where the frequency
   misses the target by more than 50 ppm, C_I is moved once by that error over the curve's slope at the lock
   voltage before the alignment run. The curve places the lock voltage only to a few hundred ppm (in run loop-tt1 band 11 had points at 1.0 V
   and 1.2 V around its lock voltage of 1.064 V), and the deck's own ring differs from the ring bench's by the time
   step.

Sequence
--------

The reference has 100 ps edges through 50 ohm. rst_n rises at 1.1 ns, and the register port changes on falling
reference edges.

.. list-table::
   :header-rows: 1

   * - reference edge
     - period before it
     - action
   * - 0 to 2
     - 0.5 ns
     - reset synchroniser
   * - 3 to 7
     - 0.5 ns
     - writes IP (calibrated code), NINT = 7, FRAC = 37, BAND, then CTRL = 0x0f (enable, frac_en, preset, start)
   * - 8 to 32
     - 0.5 ns
     - preset hold; the modulator starts on edge 32
   * - 33 to 40
     - 4.5 ns
     - D leaves 4 after four divider cycles, then the modulator's pipeline gives four cycles of N
   * - after 40
     - 10 ns
     - loop_en rises; the first edge is placed 300 ps ahead of the corrected divider edge

The writes and the first part of the hold run fast because every nanosecond before the release costs as much as one
after it. The last eight hold cycles keep
enough time for the divider to leave D = 4 and for the modulator's pipeline zeros to pass, so that the measured D
sequence joins the modulator model before the release.

The alignment run stops 22 ns after the last hold edge. Its reference resumes 16 ns after that edge, because a
detector left with divider edges alone holds DN (see doc/failures/loop-alignment-held-dn.rst). It gives the release
time (loop_en), the oscillator's held frequency, and the first divider edge that the detector sees, less the
modulator's own divider phase at that edge. If that edge comes within 4 ns of the release, too soon for a reference
edge to lead it and for the starting frequency to be read, the last hold edge moves to just after it and the
alignment run is repeated. The main run is identical to the last alignment run up to the aligned edge, which leads the
corrected divider edge by 300 ps. The loop therefore starts with a corrected detector error of +300 ps (the divider
late), and with the held frequency within 50 ppm of the target.

Operating point
---------------

The operating point of the whole deck fails at every corner (see doc/failures/loop-operating-point.rst). The bench
solves the IP with the logic's bridges, d_cosim and ring8 taken out and every net that they drive held at 0 V,
which is where the logic's outputs sit at the operating point, and ring8 with its lane samplers alone with r0 at
vdd and r4 at 0 V. The runs with the logic give every node of the IP and the lane samplers its value from these by
.ic, with C_I at its preset.

Forms and figures
-----------------

At every corner, tt_27C_1v80 included, the main run goes on for ten reference cycles after the step. This is the
short run of the specification's two-run form, and rows lock_count, lock_sign, model_agreement and power read it.
The settling bench gives lock_typical and lock_typical_frequency at tt, because a whole transistor run that
raises the lock flag takes over 30 CPU minutes.

``python3 benches/loop.py --whole`` is the whole run, which ``make sweep`` makes at each corner outside CI. It
first runs 400 reference cycles (4.0 us) after the step. The lock flag rises five 64-cycle windows after the
release at the earliest (3.19 us after the step), so 4.0 us leaves room for the flag and a settled 0.5 us
window after it. The run counts as settled (settled = 1) when the flag has risen before the last 0.5 us and stays
high to the end, and every 8-cycle mean of the corrected error inside that window lies within 200 ps. A run
that does not show both is made again for 700 cycles (7.0 us), and the figures of that run are printed with
settled as it finds it. The length is a count of reference cycles, never a time limit. ``--step`` sets the
largest time step of the runs with the logic (27 ps by default).

.. list-table::
   :header-rows: 1

   * - figure
     - form
     - definition
   * - wrong_counts
     - both
     - divider cycles from the first register write on whose fvco edge count differs from D read from the logic's
       d bits, at the divider's latency, with no tolerance (row lock_count)
   * - wrong_signs
     - both
     - of cp_i's net charge, cp_p's net charge and the oscillator's frequency change over the first ten reference
       cycles after the step, the number whose sign does not reduce the starting error, 0 to 3 (row lock_sign)
   * - power_mw
     - both
     - mean supply power of vdda and vddd from the release to the end of the ten cycles (row power at tt)
   * - model_error_pct
     - both
     - the model's response against the run's (row model_agreement, section Model comparison)
   * - charge_i_fc, charge_p_fc, frequency_change_ppm
     - both
     - the three quantities that wrong_signs judges
   * - start_error_ps, open_loop_error_ps, held_frequency_error_ppm
     - both
     - the corrected error at the first edge, the starting error that wrong_signs judges against, and the
       oscillator's error over the last 40 ns of the hold
   * - phase_error_ps, phase_error_raw_ps, freq_error_ppm, locked_power_mw
     - whole
     - lock figures over the last 0.5 us, measured as in the lock rows, and the mean power there
   * - lock_detect, lock_rise_us, settle_us, settled, whole_cycles
     - whole
     - 1 if the lock flag rose and stayed high, when it last rose after the step (-1 if low at the end), the last
       8-cycle mean above 200 ps, whether the run shows the loop settled, and the length of the run printed
   * - balance_i_ps, balance_p_ps
     - whole
     - detector error at which each pump's net charge is zero in the run itself (positive when the divider
       lags), a straight-line fit of each reference cycle's charge against its raw error
   * - model_charge_i_fc, model_gain_i_ua, model_balance_i_ps (and _p)
     - both
     - each pump's charge a cycle at zero error, charge gain and balance point from the model's offset run
   * - band_preset, ip_code, vint_preset_v, vint_start_v, cpu_minutes
     - both
     - the presets, C_I's start after the move by the held frequency, and the CPU time of the simulations

Sign checks
-----------

The sign checks use the first ten cycles, because over a whole settling run the net charge of a type-II loop after
a phase step returns to zero. Each pump's net charge is judged on its own. A check of their sum missed cp_i with
its UP and DN swapped at ss, where cp_p's +66.5 fC hid cp_i's -17.5 fC (review row D8). The pump currents are
the drain currents of each pump's output switches, saved from the transistors (an NMOS id is the current into
its drain and a PMOS id the current out of it).

Both frequencies are straight-line fits of the oscillator's edge times, over the last 40 ns of the hold (the
starting frequency, where C_I and vprop stand still) and over the ten cycles. A reading over the 3 to 5 periods
between the release and the first detector edge scattered by -296 ppm at ss and -612 ppm at ff with the 27 ps
step, where the fit of the hold read +0.6 and +4.1 ppm. The starting error is the mean that the detector would
see over the ten cycles with no correction, the phase step less the drift that the starting frequency error
gives, so that a start with a large frequency error is judged by the correction that it needs. A late divider
(positive error) needs UP charge from each pump and a faster oscillator, and a zero counts as wrong.

Pump swaps
----------

A bench that catches a pump swapped (UP and DN exchanged) needs the whole loop, which takes about 10 CPU minutes a
corner, so the swaps run outside CI. Each is a patch to the IP top in tests/faults (loop_cp_i_swapped.patch,
loop_cp_p_swapped.patch), and tests/test_loop_bench.py checks that each applies to a copy of the top and
exchanges exactly that pump's inputs. The runs were made in a copy of the tree, for cp_i as follows and for
cp_p alike::

    mkdir -p build/swap/cp_i && git archive d0f2017 | tar -x -C build/swap/cp_i && cd build/swap/cp_i
    patch -p1 -i tests/faults/loop_cp_i_swapped.patch && make netlists cosim
    signoff sim signoff/gonlane.toml loop --corner ss_125C_1v71 -j 1 --out build/signoff/loop-ss-cp_i-swapped

The copies took build/ from the worktree, whose netlists and co-simulated logic ``make netlists cosim`` had made
from the same sources (the patch changes neither). The bench is that of commit 052fa9e.

.. list-table::
   :header-rows: 1

   * - figure
     - tt, unchanged
     - tt, cp_i swapped
     - tt, cp_p swapped
     - ss, unchanged
     - ss, cp_i swapped
     - ss, cp_p swapped
   * - charge_i_fc
     - +5.41
     - -8.80
     - +6.61
     - -0.90
     - -17.55
     - +0.84
   * - charge_p_fc
     - +66.8
     - +68.5
     - -136.5
     - +63.5
     - +66.5
     - -152.3
   * - frequency_change_ppm
     - +683
     - +448
     - -933
     - +758
     - +434
     - -1425
   * - wrong_signs (lock_sign)
     - 0
     - 1
     - 2
     - 1
     - 1
     - 2
   * - model_error_pct
     - 3.17
     - 5.56
     - 50.4
     - 2.76
     - 10.59
     - 71.1
   * - CPU minutes
     - 10.5
     - 10.2
     - 10.1
     - 10.2
     - 10.5
     - 10.1

The unchanged runs are those of section Results. Every swap fails lock_sign, and at tt, where the unchanged loop
meets it, the swap alone adds the wrong sign. With cp_i swapped cp_p still delivers its +66.5 to +68.5 fC and the
oscillator still speeds up, so a check of the two charges' sum would pass (+59.7 fC at tt, +48.9 fC at ss). At ss
lock_sign reads 1 with cp_i swapped and unchanged alike, because the unchanged cp_i already delivers the wrong
net charge there (failure note "Integral pump against the error at ss"). model_agreement stays met with cp_i
swapped (5.56 % at tt, 10.59 % at ss), so lock_sign is the row that catches that swap.
Model comparison
----------------

The model is the loop of model.measure.build_loop with this corner's block figures, band and code, run by
model.loop.driven_response from the run's own divider phase with the y sequence that the co-simulated logic
produced in the run, read from its d bits and aligned to the reference edges. Its filter is this corner's measured
transimpedance, fitted to the filter run's AC data from 30 kHz to 30 MHz, and the pumps' charge arrives as the
detector's own pulses in time, because within one reference cycle vprop responds above the range in which the
bench's two fitted poles hold (commit 029fde0, the Loop model document, section Comparison with the transistor
loop). It is released from rest at the
step with the held frequency error as its frequency_error. The figure is the larger of two differences, each in %
of the run's own peak: the corrected error at every reference edge, and the oscillator's mean frequency deviation
in every reference cycle. The compared cycles, the y sequence and the model loop are written to model_cycles.txt
in the run folder, and the Loop model document, section Comparison with the transistor loop, gives the tests that
rerun the model on one such record a corner. Released from rest, the
model's loop starts as the deck does after the sequencer's preset hold: C_I at its start, vprop at the filter
reference, no charge from the pumps before the release and a corrected error of 300 ps at the first edge. The
loop carries the pumps' charge at zero error from the offset run, so it drifts from there toward the pumps'
balance point as the transistor loop does. It is compared as it is, and nothing in it is read from the run that
it is compared with except the held frequency error, which is the deck's own state before the step.

The held frequency error is needed because the curve places the lock voltage only to a few hundred ppm. The
balance point is needed because the run is aligned for a loop that settles at zero error. A model without
either was 26.1 % away at tt (failure note "Model started from another state than the transistor loop").

Run length and time step
------------------------

Up to commit 3e31966 CI ran the whole loop at tt for 2.0 us after the step. That run (run loop-tt1) shows how
soon the corrected error settles (8-cycle mean). It falls from 300 ps to 71 ps at 0.47 us, dips to 27 to 33 ps
around 0.9 us, and then rises with the loop zero's time constant toward cp_i's balance point of 77 ps: 32 ps at
1.07 us, 54 ps at 1.47 us, 73 ps at 1.97 us. A loop model given the same start and that balance point reached 76
to 78 ps from 2.4 us. The last microsecond of the 2.0 us run therefore lay on the slow tail, and its freq_error_ppm
of 48 ppm was the tail's own drift. The lock detector needs a priming window and four 64-cycle windows (3.19 us),
so that run printed lock_detect 0 (review row D7). The whole run now goes on until the flag has risen and the
last 0.5 us has settled (section Forms and figures), outside CI.

The runs with the logic use a largest time step of 27 ps, 50 steps of the 1.37 ns output period, instead of 20 ps.
The ring's step was held at the largest step almost throughout (median and largest step both 20 ps in the 2.0 us
run at 20 ps). The time step moves the ring's own frequency: at the lock voltage from the curve the deck held 537
ppm fast at 20 ps and 242 ppm fast at 27 ps (same cells), which the move of C_I by the held frequency takes out. The whole run at tt
was made at both steps on the same cells (loop-tt1 through signoff, loop-tt20 by `python3 benches/loop.py --step
20e-12` in a folder with loop-tt1's header and cells).

.. list-table::
   :header-rows: 1

   * - figure
     - 20 ps
     - 27 ps
     - row's limit
   * - phase_error_ps
     - 77.9
     - 73.7
     - 200
   * - freq_error_ppm
     - 47.4
     - 48.4
     - 100
   * - power_mw
     - 4.267
     - 4.270
     - 65
   * - model_error_pct (with the balance point fitted from the run, see Results)
     - 10.45
     - 9.88
     - 20
   * - wrong_counts, wrong_signs
     - 0, 0
     - 0, 0
     - 0, 0
   * - balance_i_ps
     - 82.4
     - 77.4
     -
   * - CPU minutes (main run in wall minutes)
     - 25.1 (21.0)
     - 21.2 (16.9)
     -

The 8-cycle corrected error of the two runs differs by at most 6.2 ps over the whole run (by 3.6 ps on average,
the 27 ps run lower), which is 5 % of the phase row's margin. The frequency figure moves by 1 ppm and the model
figure by 0.6 %.

Run time
--------

The table gives the wall seconds of each part at ff_n40C_1v89, the slowest corner, from the times of the run
folder's files, and ngspice's Newton iterations of the runs with the logic, which do not depend on the machine's
load. The runs are ``taskset -c 3 /usr/bin/time -f "%U %S %e" signoff sim signoff/gonlane.toml loop --corner
ff_n40C_1v89 -j 1 --out build/signoff/NAME`` with NAME loop-ff-before at commit 8391890 and loop-ff-held-run at
commit 30f4821, one after the other on a core of their own of a machine shared with seven other jobs.

.. list-table::
   :header-rows: 1

   * - part
     - commit 8391890 (s)
     - commit 30f4821 (s)
   * - band search (four ring runs)
     - 53
     - 74
   * - pumps and filter
     - 3
     - 5
   * - coarse ring run and curve run (24 points) of band 4
     - 161
     - 183
   * - offset run
     - 49
     - 39
   * - operating points
     - 7
     - 6
   * - held run, 56 ns (iterations)
     -
     - 119 (26,547)
   * - alignment run before the move of C_I, 76 ns (iterations)
     - 159 (35,921)
     -
   * - alignment run after the move, 76 ns (iterations)
     - 150 (35,921)
     - 190 (35,921)
   * - main run, 165 ns (iterations)
     - 326 (78,303)
     - 412 (78,303)
   * - whole bench, user and system time (CPU minutes)
     - 14.9
     - 17.1

Every figure that the two runs print is the same to its six digits (start_error_ps 300.359, held_frequency_error_ppm
9.79755, charge_i_fc 5.03265, charge_p_fc 83.6708, power_mw 5.56553, model_error_pct 18.8814, wrong_counts and
wrong_signs 0), and the moved alignment run and the main run take the same iterations in both. The held run gives
the same held frequency (-62 ppm) as the whole alignment run that it replaces, with 26 % fewer iterations, which
is about 40 s at ff and 15 s at tt and ss, where an alignment run takes about a minute. Where C_I is not moved,
the held run adds those 40 s, but every corner has moved it in every recorded run (+271, -148 and -62 ppm at tt,
ss and ff). The second run came out 2.2 CPU minutes slower because the machine's load rose between the two (load
average 4 to 8.6), and the same alignment run took 150 s in the first and 190 s in the second.

Two larger cuts were tried and left out. A curve around the target alone moved K_P and K_I at the lock by 2 to 3 %
and model_agreement at ff from 18.88 to 20.92 % (failure note "Loop bench curve narrowed to the target"), and an
alignment read from the run before the move with its edges scaled started the loop 2.6 ps short of the step
(failure note "Alignment stretched to the moved C_I"). The ring's operating point is solved again after the move,
because it takes 1.4 s. The band search, the model's block runs and the offset run take 4.4 minutes at ff, and the
alignment and main runs the rest.

At tt_27C_1v80 and ss_125C_1v71 the held run took 12,563 and 11,381 iterations against 16,417 and 14,795 for the
alignment run (runs loop-tt-held-run and loop-ss-held-run, ``signoff sim signoff/gonlane.toml loop --corner CORNER
-j 1`` with the bench of commit 30f4821, 10.1 and 9.7 CPU minutes). C_I was moved for held errors of +271 and -146
ppm, and the figures are those of section Results of commit 716db4d: start_error_ps 300.80 and 300.76,
charge_i_fc 5.66 and 5.31, charge_p_fc 66.74 and 62.75, frequency_change_ppm 686.6 and 856.3, power_mw 4.284 and
3.163, and model_error_pct 19.91 and 28.76, where that section gives 19.90 at tt (the model before commit
029fde0).

The bench's time-out is 55 minutes, three times the 17.1 CPU minutes of the slower ff run.

Results
-------

The figures are from the whole CI run of commit 0f637aa (``taskset -c 0,1 bash .ci/run`` on a clean clone with an
empty HOME), whose loop bench ran ``python3 benches/loop.py`` at each corner through ``signoff run``, with the
model carrying the filter's transimpedance and the detector's pulses.

.. list-table::
   :header-rows: 1

   * - figure
     - tt_27C_1v80
     - ss_125C_1v71
     - ff_n40C_1v89
   * - band, I_P code
     - 11, 3
     - 14, 3
     - 4, 4
   * - start_error_ps, open_loop_error_ps
     - 300.8, 301.1
     - 300.7, 300.7
     - 301.8, 299.6
   * - charge_i_fc, charge_p_fc
     - +5.66, +66.7
     - +5.32, +62.9
     - +4.97, +84.2
   * - frequency_change_ppm
     - +687
     - +857
     - +945
   * - wrong_counts (lock_count)
     - 0
     - 0
     - 0
   * - wrong_signs (lock_sign)
     - 0
     - 0
     - 0
   * - model against the run, corrected error and frequency deviation (%)
     - 1.92, 12.20
     - 2.76, 13.74
     - 5.03, 14.47
   * - power_mw (power at tt)
     - 4.28
     - 3.16
     - 5.57
   * - CPU minutes
     - 8.5
     - 8.8
     - 17.7

Every row of the bench is met at every corner. lock_sign holds with cp_i's charge at ss following the error
(failure note "cp_i sink bias pulled high by the follower tail"), and model_agreement holds with at least 5.5
points of margin now that the model's filter and pumps act within the reference cycle as the transistors do
(failure note "Model frequency off the transistor loop's within a cycle").

Results of commit 716db4d
-------------------------

The runs were ``signoff sim signoff/gonlane.toml loop --corner CORNER -j 1`` on commit 716db4d, with the model's
two fitted filter poles and the pumps' charge at the reference edge. The figures that differ from the table above
are the model comparison, 2.55 and 19.90 % at tt, 2.54 and 28.76 % at ss (missed) and 4.24 and 18.87 % at ff, the
ff start errors (300.1, 300.4 ps), charge (+4.99, +84.2 fC) and frequency change (+971 ppm), and the CPU minutes
(10.6, 9.7 and 19.0 on a shared machine).

Results of commit 052fa9e
-------------------------

The runs are ``signoff sim signoff/gonlane.toml loop --corner CORNER -j 1 --out build/signoff/loop-C-ten-cycles``
(C is tt, ss or ff) on the schematics with the bench of commit 052fa9e, two corners at a time on a machine shared
with other jobs.

.. list-table::
   :header-rows: 1

   * - figure
     - tt_27C_1v80
     - ss_125C_1v71
     - ff_n40C_1v89
   * - band, I_P code
     - 11, 3
     - 14, 3
     - 4, 4
   * - vint_preset_v, vint_start_v
     - 1.0652, 1.0641
     - 0.8395, 0.8399
     - 0.9587, 0.9589
   * - held frequency before and after the move of C_I (ppm)
     - +271, -5.5
     - -148, +0.2
     - -57, +4.6
   * - start_error_ps, open_loop_error_ps
     - 300.7, 301.0
     - 300.6, 300.6
     - 300.4, 300.2
   * - charge_i_fc, charge_p_fc
     - +5.41, +66.8
     - -0.90, +63.5
     - +5.02, +84.0
   * - frequency_change_ppm
     - +683
     - +758
     - +961
   * - wrong_counts (lock_count)
     - 0
     - 0
     - 0
   * - wrong_signs (lock_sign)
     - 0
     - 1
     - 0
   * - model_error_pct (model_agreement)
     - 3.17
     - 2.76
     - 4.45
   * - power_mw (power at tt)
     - 4.28
     - 3.16
     - 5.57
   * - CPU minutes (user and system time of ``signoff sim``)
     - 10.5
     - 10.2
     - 18.7

The search now takes band 4 at ff, as the settling bench does, where the earlier walk took band 5 (failure note
"Loop bench locked another band than the search at ff"). lock_sign is missed at ss, because cp_i delivers
-0.90 fC over the ten cycles while cp_p and the oscillator correct the error (failure note "Integral pump against
the error at ss"). The sum of the two charges that the bench judged before read +62.6 fC on this run. Every other
row is met at every corner. The ten cycles at tt took 10.5 CPU minutes against 16.9 for the 2.0 us run. The ss
run repeats the band, presets and deck of the run of commit deebf22 below, yet took 10.2 CPU minutes against 5.4
(main run 2.9 against 1.6 wall minutes), so the machine's load inflates every CPU figure of this table by up to
a factor of two. At ff the two alignment runs took 2.9 and 2.8 minutes and the main run 6.2.

Results of commit deebf22
-------------------------

The runs are `signoff sim signoff/gonlane.toml loop --corner CORNER -j 1 --out FOLDER` on the schematics with the
bench and model of commit deebf22 (run folders build/signoff/balance-loop-tt, balance-loop-ss and balance-loop-ff).
The three corners ran at the same time beside the model bench at ss.

.. list-table::
   :header-rows: 1

   * - figure
     - tt_27C_1v80 (whole run, 2.0 us)
     - ss_125C_1v71 (ten cycles)
     - ff_n40C_1v89 (ten cycles)
   * - band, I_P code
     - 11, 3
     - 14, 3
     - 5, 4
   * - vint_preset_v, vint_start_v
     - 1.0652, 1.0641
     - 0.8395, 0.8399
     - 0.8019, 0.8024
   * - held frequency before and after the move of C_I (ppm)
     - +271, -5.5
     - -148, +0.2
     - -139, +4.1
   * - phase_error_ps (lock_typical)
     - 73.8
     -
     -
   * - freq_error_ppm (lock_typical_frequency)
     - 48.0
     -
     -
   * - power_mw
     - 4.29
     -
     -
   * - lock_detect, settle_us
     - 0, 0.18
     -
     -
   * - wrong_counts (lock_count)
     - 0
     - 0
     - 0
   * - wrong_signs (lock_sign)
     - 0
     - 0
     - 0
   * - model_error_pct (model_agreement)
     - 7.45
     - 2.76
     - 5.49
   * - model_charge_i_fc, model_gain_i_ua, model_balance_i_ps
     - -0.152, 2.36, 64.4
     - -0.142, 2.40, 59.3
     - -0.114, 2.44, 46.8
   * - model_charge_p_fc, model_gain_p_ua, model_balance_p_ps
     - -2.11, 31.6, 66.7
     - -2.43, 32.1, 75.8
     - -2.59, 42.7, 60.5
   * - balance_i_ps, balance_p_ps (from the run itself)
     - 77.4, 91.2
     -
     -
   * - start_frequency_error_ppm
     - -29
     - +67
     - -612
   * - CPU minutes (user and system time of `signoff sim`)
     - 16.9
     - 5.4
     - 8.3

Every row of the bench is met at every corner. At tt the offset run places cp_i's balance point 13 ps below the one
that the whole run shows (64.4 ps against 77.4 ps), which is 4.3 % of the step at the end of the run. The worst
point lies at 0.65 us, in the dip after the first fall, where the model's error is 22 ps below the run's. The
comparison was repeated outside the bench on balance-loop-tt's loop.dat, with the model's block runs made again on
the same cells (same figures). The model read 33.5 % with no pump offsets and 5.2 % with cp_i's balance point set
to the run's own 77.4 ps, both worst at 0.65 to 0.73 us. The balance point therefore accounts for about a third of
the 7.45 %, and the depth of the dip for the rest. The second figure is a diagnostic only.
start_frequency_error_ppm is read over the few cycles between the release and the first detector edge and differs
from the held frequency by up to 600 ppm, because the pumps' first charge reaches vprop there.

The bench of commits 6b8e76b at tt and c2f8605 at ss and ff (run folders loop-tt1, loop-ss2 and loop-ff2) compared the model
started from its own lock, with its own balance point taken out and, at tt, the response to cp_i's balance point
fitted from the compared run added. It read 9.88 % at tt (34.2 % without the fitted balance point), 5.18 % at ss
and 8.64 % at ff. At ss and ff both changes (the start from rest and the pumps' offset charge) act over the ten
cycles, and these runs do not separate them.

Run time of commit deebf22
--------------------------

.. list-table::
   :header-rows: 1

   * - corner
     - CPU minutes
     - main run (wall seconds)
     - two alignment runs (wall seconds)
   * - tt_27C_1v80
     - 16.9
     - 760
     - 80
   * - ss_125C_1v71
     - 5.4
     - 96
     - 61
   * - ff_n40C_1v89
     - 8.3
     - 116
     - 110

The rest of each corner is the band runs, the model's block runs and the operating points, as before. The model's
offset run adds about 25 CPU seconds a corner (23 s at tt in a separate run on the cells of loop-tt1). The
three corners take 30.6 CPU minutes together, against 37.7 for loop-tt1, loop-ss2 and loop-ff2. The bench is the
same apart from the offset run and the model comparison, so the difference is the machine's load, which moves these
figures by 15 % or more. The model's block runs repeat the coarse ring run of the chosen band (model_ring_b11 at tt,
24 to 40 s at each corner), which the band walk has already made. The rest is mostly the whole run at tt, which the
settling needs (see Run length and time step). A run at 40 ps was stopped after its main run had taken 14.3 minutes
against 16.9 at 27 ps, because at 40 ps the truncation error rather than the largest step sets the step. It held
the ring at -184 ppm against +242 ppm at 27 ps, so 40 ps was not taken.

Earlier runs
------------

The bench before the move of C_I (commit 84d1042 at tt, 02ae9e5 at ss and ff, 20 ps step, each run as
``signoff sim signoff/gonlane.toml loop --corner CORNER -j 1`` at that commit) met lock_count and lock_sign at every corner,
read 65.0 ps, 75.2 ppm and 4.28 mW at tt, and gave model_error_pct of 26.1 % at tt, 8.9 % at ss and 16.1 % at ff
with a model that started from its own lock (failure note "Model started from another state than the transistor
loop"). It took 34, 8.6 and 11.5 CPU minutes.

The runs below are `signoff sim signoff/gonlane.toml loop --corner CORNER -j 1 --out build/signoff/loop-CORNER`
on the blocks in the working tree on 21 December 2026 (detector and pumps of commit 6326eb2, the drift-free ring
stage). ss used the bench of commit 6e720b2, and tt and ff that of commit 4d63a70. Their sign figures are recomputed from
the runs' own loop.dat with the frequency check of commit 7496ef7 (mean over the ten cycles); the figures that the
runs printed with the older check (the last short span of the window) are given in brackets.

.. list-table::
   :header-rows: 1

   * - figure
     - tt_27C_1v80 (whole run, 2.0 us)
     - ss_125C_1v71 (ten cycles)
     - ff_n40C_1v89 (ten cycles)
   * - band, I_P code, lock voltage
     - 11, 4, 1.064 V
     - 14, 3, 0.838 V
     - 5, 4, 0.803 V
   * - vint at the release
     - 1.067 V
     - 0.836 V (release moved by 1.19 ns past a divider edge)
     - 0.908 V (C_I started at the 0.1 V limit)
   * - wrong_counts
     - 0
     - 0
     - 0
   * - wrong_signs
     - 0 (1)
     - 0 (0)
     - 0 (0)
   * - model_error_pct
     - 65.5
     - 10.4
     - 1038
   * - start_error_ps
     - 294.0
     - 301.7
     - 302.7
   * - start_frequency_error_ppm
     - +1354
     - -695
     - +34800
   * - open_loop_error_ps
     - +226
     - +336
     - -1437
   * - charge_fc
     - +67.8
     - +68.1
     - -540
   * - frequency_change_ppm
     - +656 (-61)
     - +1050 (+1027)
     - -1832 (-6929)
   * - phase_error_ps (raw)
     - 75.2 (256.7)
     -
     -
   * - freq_error_ppm
     - 135.0
     -
     -
   * - power_mw
     - 4.28
     -
     -
   * - lock_detect
     - 0
     -
     -

At ss the corrected error fell from 302 ps to 266 ps over the ten cycles. cp_p's charge in each cycle followed the
detector's raw error, which the modulator moves by up to 1.4 ns (+25.3 fC for the first cycle's 1.10 ns UP and
-27.5 fC for a 0.91 ns DN, about 23 uA at code 3), and cp_i gave 1 to 3 fC a cycle with the same signs. vprop rose
by 2 to 6 mV, which is what the charge on C_P gives, so the proportional path no longer moved several times its
linear figure as in the first loop.

At tt the loop started 3.2 mV above the lock voltage, with vprop at 0.901 V, and the
oscillator ran 870 to 1350 ppm fast before the first detector edge. The corrected error fell from 294 ps through
zero at 0.15 us to -185 ps at 0.45 us, and returned to +30 ps by 1.8 us while vint fell by 4.8 mV. That is the
integral path removing the starting frequency error with the loop zero's time constant of about 1.3 us, and it is
the shape that the first loop showed (-415 ps at 0.2 us and a 1 us tail). The model starts without a frequency
error, so model_error_pct reads 65 % at tt, and the last microsecond still drifted by about 95 ps, which leaves
freq_error_ppm at 135. The starting frequency error comes from the preset: a linear fit of the preset switch over
0.2 V left C_I 3.2 mV high, and the switch is far from linear there.

At ff the preset switch pulls C_I to V_mid within about 20 ns, so no start between 0.1 V and vdd - 0.1 V leaves it at
the lock voltage of 0.803 V, 142 mV below V_mid, at the release. The loop started at 0.908 V with the oscillator
3.5 % fast, the divider gained about 330 ps a cycle on the reference, and the pumps and the oscillator both moved
the right way (DN, -1832 ppm). The model comparison has no meaning for such a start. A start in lock at ff needs
either a preset that holds C_I at the lock voltage or a hold short enough for the switch to leave it there, and
neither is in the logic's preset mode.

Long runs
---------

``make sweep`` runs the whole form (``--whole``) at tt_27C_1v80, ss_125C_1v71 and ff_n40C_1v89, two corners at a
time, outside CI. tools/sweep.py writes every row and every figure that each run printed to doc/sweep.rst, with
the commit. At tt this run carries the figures that lock_typical and lock_typical_frequency read from the
settling run in CI (review rows D7 and E1).

The sweep of commit 716db4d (``taskset -c 5,6,7 make sweep SWEEP_JOBS=3`` on a clean clone, the three corners at
once) settled at tt and ss within the first try of 400 reference cycles after the step. Its ff run did not finish
in that session, so ff was run again alone on a clean clone of commit 8391890 (the same circuits, logic and model,
with the KLU solver in the decks' options), with ``taskset -c 7 python3 tools/sweep.py signoff/gonlane.toml loop
ff_n40C_1v89 --arguments=--whole --doc doc/sweep.rst``, which wrote doc/sweep.rst. All three runs compare the
model of before commit 029fde0, with two fitted filter poles and the pumps' charge at the reference edge.

.. list-table::
   :header-rows: 1

   * - figure
     - tt_27C_1v80 (716db4d)
     - ss_125C_1v71 (716db4d)
     - ff_n40C_1v89 (8391890)
     - limit of the matching row
   * - phase_error_ps (corrected, last 0.5 us)
     - 82.1
     - 80.4
     - 104.7
     - 200
   * - phase_error_raw_ps
     - 279.6
     - 281.8
     - 303.6
     -
   * - freq_error_ppm
     - 3.53
     - 21.69
     - 15.02
     - 100
   * - lock_detect, settled
     - 1, 1
     - 1, 1
     - 1, 1
     - 1
   * - lock_rise_us (after the step)
     - 3.186
     - 3.186
     - 3.186
     -
   * - wrong_counts, wrong_signs
     - 0, 0
     - 0, 0
     - 0, 0
     - 0
   * - model against the run over 400 cycles, corrected error and frequency deviation (%)
     - 7.33, 17.30
     - 12.52, 26.13
     - 16.24, 14.58
     - 20
   * - power_mw (ten cycles), locked_power_mw (last 0.5 us)
     - 4.28, 4.29
     - 3.16, 3.17
     - 5.57, 5.56
     - 65
   * - CPU minutes
     - 68.7
     - 63.2
     - 156.4
     -

The whole runs lock and hold the logic's flag at every corner, with the corrected error 80 to 105 ps, so the
settling run's figures at tt in CI (66.5 ps, 14.9 ppm) and the whole transistor run agree within 16 ps. Over the
whole run at ss the model misses by 26.1 % on the frequency deviation and by 12.5 % on the corrected error, against
36.2 % on the corrected error alone in the 6 us run of commit ee12a64 below (review row N10).

Before commit 052fa9e the sweep ran ss and ff alone, for a fixed 6 us after the step. Two such sweeps were made,
each on a clean clone with both corners at once.

.. list-table::
   :header-rows: 1

   * - figure
     - ss, commit 07d9cc4
     - ss, commit ee12a64
     - limit of the matching row
   * - phase_error_ps (corrected, last microsecond)
     - 82.0
     - 82.0
     - 200
   * - freq_error_ppm
     - 2.35
     - 2.35
     - 100
   * - lock_detect
     - 1
     - 1
     - 1
   * - wrong_counts, wrong_signs
     - 0, 0
     - 0, 0
     - 0
   * - power_mw
     - 3.17
     - 3.17
     -
   * - model_error_pct over the whole run
     - 27.8
     - 36.2
     - 20
   * - cp_i balance point in the run, in the model's offset run
     - 95.2 ps, none
     - 95.2 ps, 59.3 ps
     -

The whole transistor loop at ss locks, raises the lock flag (lock_detect 1) and settles to 82 ps and 2.4 ppm. Over the whole 6 us the
model's response misses the transistors by more than the 20 % that model_agreement allows over ten cycles: 27.8 %
with the bench of 07d9cc4, whose model had no pump offsets, and 36.2 % with the model's own offset run, whose cp_i
balance point (59.3 ps) lies 36 ps short of the 95.2 ps that the whole run shows. That gap is about 12 % of the step,
so it does not account for the whole miss, and the rest was not traced. The ten-cycle comparison of CI
(2.76 % at ss) does not reach the part of the response that the balance point sets. The difference between the
offset run and the loop is open (review row N10).

The ff run of the first sweep failed after 95 minutes of simulation, because the deck's stop was rounded to six
digits and ended 4.2 ps before the end that the measurement expects (doc/failures/loop-stop-rounding.rst). The
second sweep's ff run was started before the mend, with the same deck, and was stopped unfinished. The bench is mended in b1ecafa, and no ff run
of the mended bench fitted in the time, so the whole loop at ff has no long-run figure yet. The
ss runs are build/sweep/loop-ss_125C_1v71 of each clone, and doc/sweep.rst holds the table of the first sweep.
