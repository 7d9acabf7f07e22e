Phase probe decision through the modulator
==========================================

What failed
-----------

The first version of the fractional probe missed the 3.5 ns clk_div constraint in tools/logic_timing.sh by more
than a nanosecond. Its worst path ran from the modulator's carry registers through the output adder, N + y and the
range compare into the lock detector's probe state machine and on to shift.

Cause
-----

The lock detector decides a shift on the edge at which the modulator registers the y that the shift is added to, so
near and the room flags had to be made from that y within the cycle, and the state machine then used them deep in
its own logic. Each module is mapped on its own, so the synthesis could not see that they arrive late.

Fix
---

Every term of y except the newest third-stage carry is a pipeline register known an edge ahead. The modulator
registers that part of y, both outcomes of near and the carry patterns of y = -3 and y = 4 ahead, and the carry only
picks between them. The lock detector forms its wish to move or return a ratio from its own registers, and near and
the room flags only gate it on the way into shift. The state follows what shift shows an edge later. The cycle on
which each ratio reaches the divider is unchanged.
