Slow ring after extraction
==========================

What failed
-----------

The ring bench's range mode on the first extracted ring8 (signoff sim
signoff/ring8.toml ring at tt_27C_1v80, layout of commit 66b8f37, schematic
sizes of 97320d0) covered 231 to 382 MHz, where the schematic covers 326 to
1181 MHz. The wide overlap read -54.5 %.

Cause
-----

The first floorplan gave each ring node about 45 fF of wire against the
schematic's 5 fF estimate, and each band switch node 10 to 15 fF against
none. A switch node sits on its ring node through the shorting PMOS while its
bit is high, so at band 15 all four switch nodes of a side add to the ring
node as well. Band 15 has no capacitor switched in, so the added wire weighs
most there, and the top fell most.

Fix
---

The layout was reworked in steps, each checked by extraction:

* Only outp and outn run in the band-side channel, with an empty track on
  both sides, and the devices with a ring-node terminal stand on that side of
  the row.
* Each band's switches and shorting PMOS sit under its two capacitors, whose
  bottom-plate contacts face them, and devices with no ring-node terminal
  stand on the outer side of the row.
* The buffers fill the room under the capacitors, which cut the unit from
  116 to 95 um.

Each ring node now carries about 30 fF (8.2 fF of it to its complement) and
each switch node 4 to 10 fF (layout of commit 022c04b). The same bench gave
255.3 to 523.8 MHz. The rest of the gap was left to the ring's sizing, which
took the extracted capacitances as its wire estimates. With the stage sizes of
2b92a1f (layout of commit 19303ce) the ring nodes carry about 55 fF, and the
range mode gave 302.0 to 1074.0 MHz at tt_27C_1v80 and 505.3 to 1620.4 MHz at
ff_n40C_1v89, but only 191.8 to 749.5 MHz at ss_125C_1v71, so ring8_range is
still missed there.

Second floorplan
----------------

With the stage sizes of 91a7a66 (larger plates, switches and diode loads),
the one-row floorplan grew to a unit of 140 um and 65.6 fF on every ring
node (layout of commit ae0e180). The tail devices and band-code inverters
then moved to a back row with its own channel, so the front row holds only
the devices on a ring node and the band switches, and the unit fell to
96 um (layout of commit 26e7e8b). Each ring node carries about 61.6 fF, of
which 26.3 fF lies between the node and its own capacitors' bottom plates
(failure note "Ring-node totals above 30 fF"). The ring bench's range mode
on this layout (signoff run signoff/ring8.toml, build/signoff/layout2-full)
stopped at band 15 at every corner, because the single-ended phase buffers
no longer switch fully on the narrower swing of the new stage, so
ring8_range gave no value.

With the differential buffers of ea8a04a the unit grew to 132.4 um and each
ring node to about 66 fF (layout of commit aff0ccf). The same run covered
314.9 to 1167.4 MHz at tt_27C_1v80 (10.31 %), 542.8 to 1817.9 MHz at
ff_n40C_1v89 (14.06 %) and 191.9 to 798.8 MHz at ss_125C_1v71 (-4.90 %), so
ring8_range is still missed at ss, by 41 MHz at the top of band 15.

The resized stage, its layouts and the differential buffers are held at commit
314f32a and left the product at commit 517ef82. The product keeps the stage of the first loop and its
layout of commit 160eb6e (the Ring oscillator document, section Drawn ring).
