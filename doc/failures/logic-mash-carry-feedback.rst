Modulator tone at f_ref/127
===========================

What failed
-----------

The modulator fed its carry back into the first accumulator alone. Its output then obeyed
128 y = F + c1[n-1] - (1 - z^-1)^3 e3, so the first stage's error reached y unshaped. With
tools/hkmash.py line_excess_db over 127^3 cycles, the highest line stood 48.2 dB above the third-order floor for
F = 1, 42.1 dB for F = 64 and 17.2 dB for F = 100, each at f_ref/127 (787 kHz, inside the loop bandwidth), and
36.2 dB at 2 f_ref/127 for F = 2. The period was 127 times a power of two (32512 cycles for F = 1 and 37, 508 for
F = 64), and the old tests had 32512 cycles written into them.

Cause
-----

In an HK-MASH every stage adds its own carry back into its adder, which makes each stage a modulus-127 accumulator.
Only then does (128 - z^-1) y = F - (1 - z^-1)^3 e3 hold, with the first and second stages' errors cancelled.

Fix
---

Stages two and three add their own carry as well (rtl/mash.sv, next2 and next3), and tools/hkmash.py follows. The
period is 127^3 for F = 1, 2, 64 and 100, the mean over it is exactly F/127, and the highest line stands 1.2 to 2.8 dB
above the floor (tests/test_hkmash.py). The RTL equals the model bit for bit over 131000 cycles for six words
(tests/test_logic_hkmash.py). The adders gain only a carry-in, and the output adder stays pipelined.
