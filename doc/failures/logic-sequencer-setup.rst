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
