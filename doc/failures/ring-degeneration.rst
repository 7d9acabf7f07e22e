Source degeneration of the vint device
======================================

What failed
-----------

To widen the range over which K_I stays within a factor of 1.5, the vint
device (M8) was given a res_high_po resistor in its source (sizing deck,
tt_27C_1v80, band 11, all tail devices of the low-threshold kind, wire
estimates of 15 fF a ring node). With a resistor 8 um long and 1 um wide
(about 2.6 kohm) and M8 at 6 um, K_I peaked at 104 MHz/V at 0.7 V and fell to
11 MHz/V at 1.4 V. With 4 um of resistor it fell from 135 to 18 MHz/V, and
with 4 um and a 10 um device from 234 to 22 MHz/V. K_I was less linear than
without the resistor.

Cause
-----

The tail node was not probed, so the cause is inferred from the curves. The
ring nodes' high level is about a diode threshold below vdda, and the tail node
sits an input gate-source voltage below that, which leaves the tail devices
little headroom. The resistor's drop takes the rest, so M8 leaves saturation
as vint rises and its current stops growing.

A native vint device (nfet_03v3_nvt, W = 3.3 um, L = 0.5 um) was tried for the
same aim in a deck with the extraction's wire estimates. It conducts over the whole control range, but its
current is limited by the same headroom, and K_I fell from 58 to 20 MHz/V.

Fix
---

Neither was kept. The vint device is a plain low-threshold NMOS at L = 1 um,
whose lower threshold moves the start of the curve down by about 0.1 V. The
range in which K_I stays within a factor of 1.5 remains about 0.35 V wide.

The resized stage, its layouts and the differential buffers are held at commit
314f32a and left the product at commit 517ef82. The product keeps the stage of the first loop and its
layout of commit 160eb6e (the Ring oscillator document, section Drawn ring).
