Ring-node totals above 30 fF
============================

What failed
-----------

The second floorplan of ring8 was meant to bring every ring node to 30 fF of
extracted wire or less. With the stage sizes of 91a7a66, r0 read 65.63 fF on
the first floorplan (layout of commit ae0e180) and 61.62 fF on the second
(layout of commit 26e7e8b), as summed from ``signoff extract`` over every
capacitor on the net.

Cause
-----

Most of the total comes with the devices, not with the wiring. 26.26 fF of
r0 lies between r0 and the bottom plates of its own four band capacitors.
A lone cap_mim_m3_1 cell from the kit's generator, extracted alone in Magic,
already carries this charge between its plates beside the device itself:

.. list-table:: Plate-to-plate capacitance of a lone capacitor cell (Magic, capacitance only)
   :header-rows: 1

   * - Plate (um)
     - Between the plates (fF)
     - Bottom plate to substrate (fF)
   * - 4.2
     - 1.90
     - 1.43
   * - 5.8
     - 3.43
     - 1.99
   * - 8.2
     - 6.53
     - 2.96
   * - 11.5
     - 12.37
     - 4.51

The kit's capacitor model has a perimeter term of its own (cpmimc, 0.19 fF
per um at typical), so the extracted netlist most likely counts the plate
fringe twice. While a band bit is high, the shorting PMOS ties the switch
node to its ring node and this part carries no charge. While the bit is low,
it adds to the band capacitor.

The devices' own contact strips add several fF more. A 10 um finger of M6
has 1.14 fF between drain and source, and a 6.5 um finger of the input pair
1.07 fF. The wiring along the unit costs about 0.1 fF per um of unit length:
lengthening the first floorplan's unit by 20 um raised r0 from 65.63 to
67.54 fF.

Fix
---

The second floorplan shortened the unit from 140 to 96 um. It cut the part
of r0 outside its own capacitor plates from 39.40 to 35.36 fF (layout of
commit 26e7e8b), and the part of swp3 outside its plate from 19.44 to
16.72 fF. The differential buffers of ea8a04a, nine devices each, took the
unit back to 132.4 um and r0 to 65.89 fF (layout of commit aff0ccf). A total
of 30 fF is out of reach while the plates and devices keep their sizes. The
wire estimates in the schematic should put the plate part between each ring
node and its own switch nodes, not to ground, because a ground capacitor
there slows band 15, which the layout does not.

The resized stage, its layouts and the differential buffers are held at commit
314f32a and left the product at commit 517ef82. The product keeps the stage of the first loop and its
layout of commit 160eb6e (the Ring oscillator document, section Drawn ring).
