Multi-modulus divider
=====================

The divider (mmd) divides the ring's divider output fin by D = 3 to 12 and gives the
divided clock fout (clk_div) to the phase detector and the logic. It is a chain of
three TSPC 2/3 cells (div23) with the usual OR gates on the mod lines for the
extended range, a four-bit ratio register, and an output buffer. All of it is drawn
in kit transistors (xschem/mmd.sch and xschem/div23.sch), with ideal capacitors on a
few inner nets as wire estimates.

The first cell is clocked by fin, and each later cell by the out of the one before.
The modout of the first cell rises once per output cycle, just after a rising edge of
fin, and stays high for one fin period. It drives fout through two
inverters and, through a second pair of inverters, the clock of the ratio register.

Ports
-----

.. list-table:: mmd
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - vddd
     - supply
     - 1.8 V divider supply
   * - vss
     - supply
     - ground
   * - fin
     - input
     - full-swing CMOS clock from the divider buffer of ring8 (fvco), up to 1.1 times
       the ring's top
   * - fout
     - output
     - divided clock (clk_div), high for one fin period per cycle
   * - d0, d1, d2, d3
     - input
     - ratio D in binary, d0 the LSB, 3 to 12, 1.8 V CMOS levels

.. list-table:: div23
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - vddd, vss
     - supply
     - divider supply and ground
   * - clk
     - input
     - cell clock (fin, or out of the cell before)
   * - modin
     - input
     - mod from the next cell, through its OR gate
   * - pb
     - input
     - program bit, active low, from the ratio register
   * - en
     - input
     - cell enable, high when the ratio needs this cell
   * - out
     - output
     - cell output, the clock of the next cell
   * - modout
     - output
     - mod to the cell before

Operation
---------

Each cell holds two positive-edge TSPC flip-flops and computes, on every rising
edge of clk, with p the program bit (pb carries its complement)::

    out'    = en & !out & !(modout & p)
    modout' = !en | (out & modin)

With en high, out toggles, so the cell divides by 2. When modin is high at an edge
where out is high, modout rises for one clk period, and if p is set the following
edge holds out low for one more period, so the cell divides by 3 once per output
cycle. The program bit is read at that swallow edge, not stored with the mod pulse.

The ratio register loads D on the rising edge of fout and sets the cells as
follows.

.. list-table::
   :header-rows: 1

   * - D
     - Cells in use
     - First cell modin
     - Second cell modin
     - Third cell enable
   * - 3
     - first
     - forced high
     - forced high
     - low
   * - 4 to 7
     - first, second
     - modout of the second
     - forced high
     - low
   * - 8 to 12
     - all three
     - modout of the second
     - modout of the third
     - high

The second cell is enabled by d3 or d2, and the third by d3. The third cell's modin
is tied high. A cell whose enable is low loads out = 0 and modout = 1 on each of its
clocks. That is the state a running cell is in just after its own mod pulse, so when
the enable rises the cell carries on as if it had been running, and the first cycle
after a change of range is already right. The flip-flop outputs carry weak keepers
because the third cell's clock stops while D = 3.

Ratio timing
------------

The ratio presented after a rising edge of fout sets the length of the cycle that
starts at the next rising edge, so the divider adds one cycle of latency to the
modulator output. D may change 0.1 ns after fout rises at the earliest and must be
settled 0.5 ns before the next rising edge of fout. At a 1.2 GHz input, where the
shortest cycle (D = 3) lasts 2.5 ns, this means D must arrive within 2.0 ns of the
fout edge. The bench checks both limits and not the margin beyond them.

fout is the output of a flip-flop clocked by fin, so a change of D cannot make it
glitch. It rises 222 ps after the rising edge of fin at ff_n40C_1v89, 270 ps at
tt_27C_1v80 and 341 ps at ss_125C_1v71, and the register clock leads it by 20 ps,
36 ps and 56 ps. These delays come from separate transients of the bench circuit
with inner nets saved, over its first 130 ns, with fin measured at the divider
input.

The tightest paths are in the first cell, where the next-state gates must settle
within one fin period (833 ps). At ss_125C_1v71 the input of the out flip-flop
settled at least 329 ps and the input of the modout flip-flop at least 288 ps before
the fin edge that samples it, which leaves room for wiring once the cell is drawn.
These figures come from the same kind of transient over the first 130 ns of the
bench sequence. The delays and settling margins above were measured before stage
three of the flip-flops was widened to 3.0 um and have not been measured again.

The limit on the input frequency is stage three of each flip-flop, which must
charge its load fully while the clock is high, because stage two precharges and
only the weak keeper holds the output once the clock falls. With 1.5 um devices
there, the modout of the first cell peaked at 0.75 V at 2.2 GHz at ff_n40C_1v89
and the divider stopped. With 3.0 um devices the first cycles of the bench
sequence came out right at 2.5 GHz in a trial run at that corner.

From power-up with D held at 3, the third cell is never clocked and keeps whatever
state it powered up in, so the first cycle after a later change to 8 or more can be
wrong (one cycle in the cycle model). Any cycle with D from 4 to 7 clocks it into
its idle state. The monitor runs
the divider at D = 4 while the loop is open, so this does not arise in the normal
start-up.

Verification
------------

The mmd bench (benches/mmd.py, a command bench on the netlists of mmd, ring_stage,
phase_buf and lane_sampler) makes four runs through the project's ngspice runner
and edge finder (tools/spice.py and tools/edges.py).

The first two drive fin at 1.2 GHz from a sine source through 200 ohm into two
kit-transistor inverters, which square it. A state machine clocked by fout stands
in for the modulator and steps D through a fixed sequence. In the early run, where
D changes 0.1 ns after fout, the sequence has 79 ratios. After a warm-up of four
cycles at D = 8, each ratio from 3 to 12 is held for three cycles. Then come 39
cycles in which D changes at nearly every edge, with 3 to 12, 12 to 3 and crossings
of both range boundaries in each direction. The last six cycles are at D = 7 for
the power figure. Both runs take 50 time steps per fin cycle.

The late run, where D changes 2.0 ns after fout, presents every ratio from 3 to 12
during a cycle at D = 3 (3, 3, 3, 12, 3, 4, ... 3, 8 after the same warm-up). The
register samples D only at the rising edge of fout, and only a cycle at D = 3 ends
less than 1.33 ns after a late change, so these are the cycles that test the
setup limit. In a longer cycle the register sees a D that has been settled for
more than a nanosecond, as in the early run.

The third run finds the ring's top. It runs ring8 in band 15 with vint and vprop
both on vdda, which is as fast as a loop that has run away to the rail can drive
it, with the lane samplers on the phases and the divider at D = 3 on fvco as its
real load, for 16 ns. It measures the frequency of ring node r0 over the last 12
cycles, keeps their mean cycle as 24 points, and counts the fvco edges in each
divider cycle of the second half.

The fourth run repeats that ring-node cycle, 1.1 times faster, through 100 ohm
into a phase buffer and its matching buffer, as fvco is driven in ring8, with a
5 fF wire estimate. The source is a chain of eleven sine sources, one for each
harmonic of the mean cycle up to the eleventh, so it meets the 24 points except
for their small twelfth harmonic. The divider runs the early run's sequence
there without the power window (73 ratios), with D changing 0.1 ns after fout.
The ratio timing is judged at 1.2 GHz only.

In each sequence run the bench counts the fin edges between successive rising
edges of fout and compares each count with the value of D held just before the
cycle started. Every cycle is listed in mmd_cycles.log in the run folder. The
bench prints these figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - wrong_ratios
     - ratios of 3 to 12 with at least one wrong cycle in either 1.2 GHz run, a
       ratio never seen counting as wrong
   * - fout_glitches
     - runt pulses on fout, and pulses or gaps narrower than half a fin period,
       in the 1.2 GHz runs
   * - power_uw
     - mean power from vddd over the last six cycles at D = 7, early run
   * - ring_top_mhz
     - the ring's top, band 15 with vint and vprop on vdda
   * - ring_top_wrong_cycles
     - divider cycles at D = 3 on the ring itself with a wrong count
   * - fin_top_mhz
     - input frequency of the fourth run, 1.1 times ring_top_mhz
   * - wrong_ratios_top
     - as wrong_ratios, in the fourth run (project row divider_top, at most 0)
   * - fout_glitches_top
     - as fout_glitches, in the fourth run

A separate cycle model of the equations above (tests/test_mmd_cycle_model.py)
checks every ratio from all 64 start states, every pair of ratios with one cycle of
latency, and a random sequence of 400 ratios. The bench's own measurement code has
short tests on synthetic waveforms (tests/test_mmd_bench.py).

Results
-------

Each row is from ``signoff sim`` of the mmd bench at the corner, on the schematic,
at commit e85bf16 (run folders build/signoff/mmd-tt-saved-vectors,
mmd-ss-saved-vectors and mmd-ff-after-second). The CPU minutes depend on the
load of the shared machine (section Run time).

.. list-table::
   :header-rows: 1

   * - Corner
     - wrong_ratios
     - fout_glitches
     - power_uw
     - ring_top_mhz
     - fin_top_mhz
     - wrong_ratios_top
     - fout_glitches_top
     - CPU minutes
   * - tt_27C_1v80
     - 0
     - 0
     - 295.3
     - 1299.4
     - 1429.4
     - 0
     - 0
     - 5.15
   * - ss_125C_1v71
     - 0
     - 0
     - 276.1
     - 1040.6
     - 1144.6
     - 0
     - 0
     - 4.19
   * - ff_n40C_1v89
     - 0
     - 0
     - 319.7
     - 1969.8
     - 2166.8
     - 0
     - 0
     - 4.86

ring_top_wrong_cycles was 0 at every corner. The ring's top depends on the ring's
own schematic, which the bench reads at each run, so these figures move with it.

The specification allows no wrong ratio at 1.2 GHz at any corner, and the power is
well inside the divider's 2 mW budget. The divider counts every
ratio at 1.1 times the ring's top at every corner, so a loop that runs the ring to
its top still gets a correct divided clock. The divider has not been drawn or
extracted and has had no mismatch run.

Run time
--------

ngspice sets a breakpoint at every corner of a pulse or pwl source and shortens
the steps after it. With a pulse source the 1.2 GHz runs took about 40 000 time
points, where 50 steps per fin cycle need 29 000, and the top run, whose pwl
source had 24 corners a cycle, took 71 000. The sine source and the harmonic
source leave the runs at 28 000 to 33 000 points. The late run is 24 ratios
long instead of 79, the top run leaves out the power window, and the ring's top
run was cut from 40 ns to 20 ns. The CPU time of the bench fell from 6.5 to
7.3 minutes a corner to 3.4 to 4.2 (machine shared with other
simulations). At tt_27C_1v80 the early, late, ring top and top runs took 97, 27,
19 and 70 s of wall time.

No row moved. With the previous bench (pulse drive, pwl ring cycle, 79 ratios
in every run, 40 ns top run) the same corners gave no wrong ratio and no glitch
in any run, ring_top_mhz of 1299.4, 1040.6 and 1969.8 MHz, and power_uw of
295.9, 276.3 and 319.5 uW. The power now reads within 0.2 % of those, because
the sine drive gives fin slightly different edges. In the 40 ns top runs of the
previous bench, the 12 ring cycles that end at 20 ns gave the same frequency as
the last 12 within 0.04 MHz at all three corners, so the ring has settled well
before 20 ns.

Each run now saves only the vectors that it writes (seven in the sequence runs,
three in the ring's top run), where ngspice by default keeps every node of the
circuit at every time point. The solution does not change. At ff_n40C_1v89 the
early and late runs wrote the same tables byte for byte with and without the
list. Run by ngspice alone from a copy of the run folder, one after the other on
one core, the decks took these CPU times with the same Newton iterations (159,316
in the early run, 45,613 in the late run and 116,361 in the fourth run).

.. list-table:: CPU time of the ff_n40C_1v89 decks (s)
   :header-rows: 1

   * - Run
     - Every node saved
     - Written vectors saved
   * - early
     - 169.1
     - 141.5
   * - late, first pair
     - 36.9
     - 29.2
   * - late, second pair
     - 60.6
     - 44.8
   * - late, third pair
     - 50.8
     - 37.0
   * - fourth run
     - 110.6
     - 107.3

The list saves 16 to 27 % in the 1.2 GHz runs and 3 % in the fourth run. The
ring's top run stops at 16 ns. The 20 ns deck of commit 8391890 with the
saved-vector list, run by ngspice alone at each corner and read up to 16 ns,
gives ring_top_mhz of 1299.441, 1040.564 and 1969.774 MHz at tt_27C_1v80,
ss_125C_1v71 and ff_n40C_1v89 against 1299.444, 1040.552 and 1969.770 MHz up to
20 ns, and windows that end anywhere from 14 to 20 ns spread over 0.03 MHz at tt
and 0.05 MHz at ff, so the change lies within the figure's own noise. At ff it
moves fin_top_mhz from 2166.747 to 2166.751 MHz, which prints as 2166.8 in place
of 2166.7, and the fourth run's output edges by up to 1 ps, with every count and
glitch figure the same. A longer step cap in the fourth run did not help
(failure note "Longer step cap in the divider's top run").

The whole bench at ff_n40C_1v89 was timed twice before the change (commit
8391890) and twice after it (commit e85bf16) with ``/usr/bin/time taskset -c 4
signoff sim signoff/gonlane.toml mmd --corner ff_n40C_1v89 -j 1 --out
build/signoff/NAME``. The machine was shared with seven other workers, and the
same late run took 31 s and 51 s of wall time in the two runs after the change,
so these figures vary with the load more than with the change.

.. list-table:: CPU time of the mmd bench at ff_n40C_1v89
   :header-rows: 1

   * - Commit
     - Run folder
     - CPU (min)
     - Wall time
   * - 8391890
     - mmd-ff-before
     - 4.80
     - 4 min 50 s
   * - 8391890
     - mmd-ff-before-second
     - 5.77
     - 5 min 48 s
   * - e85bf16
     - mmd-ff-after
     - 5.05
     - 5 min 5 s
   * - e85bf16
     - mmd-ff-after-second
     - 4.86
     - 4 min 52 s
