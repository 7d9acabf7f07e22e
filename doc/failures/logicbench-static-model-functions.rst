Static model functions gave no measurable gain
==============================================

What failed
-----------

The testbench of the logic bench calls the filter model's Euler step, the ring
model's band frequency and the pump model's table interpolation every 0.1 ns
of its 217 us, and all of them were declared automatic. Declared static, they
gave the same output to the byte on the include files of two runs of the bench,
but the run time did not drop by a margin that stood out of the machine's noise.

Cause
-----

The machine was shared with seven other workers (load average near 8), so one
run of vvp varied by up to half its time. On the include files of the bench's
tt_27C_1v80 run of commit 8391890, the whole testbench took 87.5 s of user time
with automatic functions and 69.6 s with static ones. On those of the run of
commit eed9ad4 it took 94.1 s and 108.1 s. Seven pairs of runs cut at 30 us of
simulated time, taken in turn on one core, gave 7.7 to 18.5 s and 7.3 to
14.4 s, with minima of 7.71 s and 7.27 s.

Fix
---

The functions are automatic again (commit bd4c789), so the models are as they
were. The testbench's share of the bench was left as it is.
