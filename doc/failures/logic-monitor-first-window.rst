Monitor window after a frequency change
=======================================

What failed
-----------

In the monitor testbench (rtl/tb/tb_monitor.sv, Icarus), the first window after the divider frequency changed read
120 for an expected 116.6 and 987 for 998.4, although every later window was within one count.

Cause
-----

The divider edge count reaches clk_ref through two synchroniser flops, so a window opened on a given reference edge
counts the edges of two cycles earlier. A window opened in the same cycle as the change still counts two cycles of
the old frequency.

Fix
---

The sequencer waits BAND_SETTLE = 4 reference cycles after every band change before it opens a window, and the
calibration waits GAIN_SETTLE = 32 cycles after every pump swing. The testbench changes the frequency four cycles
before it opens a window, and every count then lies within one of the expected value.
