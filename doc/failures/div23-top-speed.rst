Divider stopped at 1.1 times the ring's top at ff
=================================================

What failed
-----------

Driven through a phase buffer with the ring node's own cycle at 2.2 GHz, 1.1 times
the 2005 MHz that ring8 reaches in band 15 with vint and vprop on vdda, the divider
gave no output edge at all at ff_n40C_1v89 (mmd bench, fourth run, schematic). It
counted every ratio at 2.1 GHz.

Cause
-----

Stage three of each TSPC flip-flop in div23 (1.5 um PMOS, 1.5 um NMOS pair) could
not charge its load within the half period in which the clock is high. The modout
of the first cell, which drives the OR gate, the output buffer and the register
clock buffer, peaked at 0.75 V, and the out of the first cell, the clock of the
second, at 1.5 V. Once the clock fell, stage two precharged and only the keeper
held the partial level.

Fix
---

Stage three of both flip-flops is 3.0 um for the PMOS and for each NMOS of the
series pair, and stage two, which now drives twice the gate width, has a 1.5 um
precharge PMOS and a 1.8 um evaluate pair. All three cells share the sizes. The
first 16 divider cycles of the bench sequence then came out right at 2.5 GHz in a
60 ns trial run at ff_n40C_1v89, and the figures of the mmd bench at every corner
are in the divider's document.
