Filter reference oscillation at ss, -40 C and 1.71 V
====================================================

What failed
-----------

At ss, -40 C and 1.71 V with resistors and capacitors high, a crossed corner
outside the sign-off set, the integer loop of the pump bench did not settle. vref
swung from 0.837 V to 0.877 V with a period of about 200 ns while vint stood
still, and the pumps' pulses were normal. Every sign-off corner was stable.

Cause
-----

M9 and M10 of the push-pull output had their gates on the same node, so their rest
current was set by vdda against the sum of their two thresholds. At that corner
the sum is about 1.83 V, above the 1.71 V supply, and the pair rested at 0.7 uA in
weak inversion, against 10 to 17 uA at the sign-off corners. Its transconductance
of 33 uS put the output pole and the right-half-plane zero of the 0.8 pF Miller
capacitor below the amplifier's gain-bandwidth. The lpf_vref deck run on the
earlier schematic (plain ngspice with the kit models of that corner) gives a
crossover of 4.6 MHz with -4.4 degrees of phase margin, which matches the
oscillation.

Two cheaper fixes were tried on scratch copies of the filter and failed. A 2.45
pF Miller capacitor lowered the right-half-plane zero further and gave -18
degrees. A constant sink on vref gave the pair a rest current, but the dead zone
moved to a sunk load of the same size, with the same margin there.

Fix
---

The output pair is class AB. M9 stays on drive, M10 moves to its own gate node
gn, and a floating pair holds the two gates apart so that each output device
closes a translinear loop with two diodes of its own type. The rest current then
follows ib_lpf whatever the supply and thresholds do (9 to 23 uA over the corners). The
output pair and its loops are low-threshold devices, because two regular PMOS
gate drops do not fit under 1.71 V at that corner. The Miller capacitor is 1.6 pF
with 7 kohm, near 1/gm of the output pair at rest.

The buffer now keeps at least 64.5 degrees of phase margin at the sign-off
corners and 57.4 degrees at the cold crossing, at rest and with up to 120 uA
sunk or sourced through R_P (lpf_vref). The integer loop of the pump bench locks
at the cold crossing. The figures and runs are in the filter document under
Results and in the pump bench's crossed-corner document.
