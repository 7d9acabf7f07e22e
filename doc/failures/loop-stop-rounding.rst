Long loop run stopped short of its own end
==========================================

The first long run of ``make sweep`` at ff_n40C_1v89 (6 us after the step, commit 07d9cc4) ran for 95 minutes and
then failed its measurement with "run ends at 6.05898e-06 s, before t_end = 6.05898e-06 s". The deck's ``.tran``
stop was written with six significant digits (6.05898e-06 s) while loop.par, which the measurement reads, carried
nine (6.05898422e-06 s). The run therefore ended 4.2 ps before the end that the measurement expects, past its 1 ps
tolerance. The two-microsecond runs of CI happened to round within the tolerance.

The bench now writes both times through one function with nine digits (``seconds`` in benches/loop.py), and
tests/test_loop_bench.py checks that the stop and loop.par agree for the time of that run.
