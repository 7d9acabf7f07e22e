Model frequency off the transistor loop's within a cycle
========================================================

What failed
-----------

With the oscillator's frequency deviation compared in every reference cycle, and
the model driven by the run's own modulator sequence, model_agreement read 40.65 %
at ss_125C_1v71 (loop bench of commit 9dbc488, run folder
loop-ss-model-sequence). The corrected error agrees within 5.65 % of its peak.
The frequency deviation does not: the run's peak is 0.977 MHz, and in cycle 5,
after a DN pulse of 930 ps, the run reads 0.118 MHz where the model reads
0.516 MHz. Over the ten cycles the run's frequency swings from cycle to cycle by
about 1.5 times the model's, and the model gains 85 ps of phase against the run's
69 ps. At tt_27C_1v80 the whole 2.0 us run (commit 9737929, loop-tt-model-sequence)
reads 21.67 % (20.33 % over its first ten cycles), with the same pattern on the
early divider edges. At ff_n40C_1v89 it reads 15.32 % and is met.

Cause
-----

The oscillator's own gain is not the cause. The run's frequency in each cycle
follows K_P and K_I of the band's curve applied to the mean vprop and vint of
that cycle within 0.14 MHz at every corner. The difference lies in the pumps' charge at the
modulator's detector errors (up to 1.4 ns) and in the filter's response within a
cycle. Both were found at ss by replaying the run's own charge in each reference cycle
(half a period either side of the edge) through the model's loop, computed outside the bench from the run's loop.dat and
model_cycles.txt:

.. list-table::
   :header-rows: 1

   * - charges in the replay
     - frequency deviation, % of the run's peak
   * - the model's pumps (as compared)
     - 40.9
   * - cp_i's charge from the run
     - 31.0
   * - cp_p's charge from the run
     - 32.3
   * - both from the run
     - 22.4

cp_i delivers 0.6 to 1.1 fC a cycle less than the model's pump. Its charge at zero
error, read from a straight line through the run's cycles, is about -0.8 fC, where
the offset run at the lock voltage gives -0.142 fC, and its DN slope is about
2.4 fC/ns against the 1.97 uA of the pump bench. This is the same shortfall of
cp_i at ss that the sign check saw (review row D8). cp_p delivers about 2 fC more
DN charge on the early divider edges. The rest is the filter: driven by the
run's own cp_p current, the fitted filter gives each cycle's mean vprop within
0.6 mV of the run's (peak 4.9 mV), so the fit below 2 MHz does not hold within a
cycle.

At ff cp_i's charge in each cycle matches the model's within 0.15 fC, and the
replay with the run's charges moves the figure only from 17.0 to 15.3 %. At tt,
over the whole run, the replay with both pumps' charges from the run still leaves
24.1 %, so there the filter is the larger part.

Fix
---

Not fixed. model_agreement is a listed miss at tt and ss. cp_i's charge at ss is a
circuit matter (review row D8). The filter needs a model that holds up to the
reference rate before the frequency comparison can pass there.
