Phases bench over its run time
==============================

What failed
-----------

The first complete version of the phases bench took 27 s of analysis time for
the nominal case at tt_27C_1v80 (``signoff sim ... phases --samples 0``), with
six search transients and two measuring runs. The bench runs 20 times in CI,
and a sample should take under 30 s.

Cause
-----

The vint probes read the first cycle after the start at 25 ps steps, which
came out 0.32 % slower than the measuring run read the steady cycles at
6.25 ps. The search therefore ended off target, and the first measuring run
missed 800 MHz by more than 0.1 % and was repeated. The first vint step also
assumed 12 % a volt, about half of the ring's gain near 800 MHz, so the secant
took four steps.

A coarser step does not help. In one deck that ran three 12 ns transients in
turn, they took 11.4 s with a 100 ps limit, 9.8 s with 50 ps and 6.4 s with
25 ps, because the longer steps are rejected and need more iterations.

Fix
---

The vint probes read the second cycle, and the first step assumed 20 % a volt.
The nominal case then took five search transients and one measuring run
(13.9 s).

The resized ring of commit 2b92a1f brought the second measuring run back
(37.2 s). Its measuring run read 0.18 % faster than the last coarse probe at
the same vint, against 0.06 to 0.07 % on the earlier ring, and its gain near
800 MHz is about 40 % a volt. The coarse search now aims 0.12 % below 800 MHz
to within 0.02 %, and its first step assumes 30 % a volt. The nominal case then
took five search transients and one measuring run (21.1 s), and its measuring
run read 800.53 MHz.
