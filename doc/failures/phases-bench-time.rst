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
came out 0.32 % faster than the measuring run at 6.25 ps read the steady
cycles. The search therefore ended off target, and the first measuring run
missed 800 MHz by more than 0.1 % and was repeated. The first vint step also
assumed 12 % a volt, about half of the ring's gain near 800 MHz, so the secant
took four steps.

A coarser step does not help. A 12 ns transient took 11.4 s with a 100 ps
limit, 9.8 s with 50 ps and 6.4 s with 25 ps, because the longer steps are
rejected and need more iterations.

Fix
---

The vint probes read the second cycle, which agrees with the measuring run
within 0.04 to 0.08 %, and the first step assumes 20 % a volt. The nominal
case then took five search transients and one measuring run (13.9 s).
