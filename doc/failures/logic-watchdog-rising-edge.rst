Reference watchdog in a locked fractional loop
==============================================

What failed
-----------

Once the lock-detector testbench (rtl/tb/tb_lockdet.sv) moved the divider edges by the modulator's own phase, as a
locked fractional loop does, lol rose in the healthy start with N = 7 and F = 37, although every window counted
exactly 64 edges. The watchdog had raised it while the reference was running.

Cause
-----

The watchdog sampled a toggle that flipped on every rising clk_ref edge, in clk_div. In lock the modulator moves the
divider edges by up to about 2.7 ns to either side of that same edge, so a run of divider edges alternating before
and after it samples the toggle unchanged, and 16 such edges in a row count as a lost reference.

Fix
---

The toggle flips on the falling clk_ref edge, 5 ns from the divider's mean edge, as the lock windows do. The planted
bug tests/cases/lockdet_watchdog_rising.patch puts the rising edge back, and tb_lockdet then fails with "lol during a
healthy start" (tests/test_logic_rtl.py, test_lockdet_catches).
