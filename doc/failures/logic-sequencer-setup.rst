Sequencer decisions in one reference cycle
==========================================

What failed
-----------

In the stock flow the logic missed setup at the slow corner by 10.21 ns, with 91
failing flops, most of them in the sequencer.

Cause
-----

The sequencer made each band decision in the reference cycle that presented the
count: 508 times the count, the comparison with the target, the subtraction for
the error, the choice of the best band and the next state, one after the other.
The target, 64 (127 N + F), and the gain numerator, 363 (127 N + F), were built
combinationally from the registers, and the code scaling compared and added in
the same cycle as the state change.

Fix
---

seq.sv builds 127 N + F, the search target and the gain numerator in PRESET, the
numerator bit by bit with one adder. Each search count is scaled on the cycle it
arrives, both differences with the target are registered on the next, and the
decision follows on the third, so no clk_ref path holds more than one adder. The
scaling registers the count difference first and then takes a fixed CODE_STEPS
cycles. The search takes three cycles more a band and the scaling a fixed 20,
which model/sequence.py counts and tests/test_logic_rtl.py compares with tb_seq.

With the logic timing script (``make timing``, slow Liberty ss_100C_1v60, 5 %
derate, clk_ref at 10 ns) on the tree of commit ce4d663, the sequencer's worst
clk_ref path has 3.868 ns of setup slack, from deficit[19] through the
comparison with the best error to best_error[10], and its worst hold slack is
0.864 ns (excess[4]). The same script with the sequencer and register block of
commit 3e31966 in that tree gave -2.956 ns, from the monitor's count to
gain_sum[2]. Both were read with OpenSTA's find_timing_paths to the sequencer's
registers on the netlist that the script writes.
