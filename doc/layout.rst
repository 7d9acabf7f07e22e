Layout of ring8
===============

ring8 is drawn in Magic by one script, layout/ring8.tcl, which ``make layout``
runs into build/layout/ring8.gds. Every transistor and MIM capacitor comes from
the PDK's own Magic generators (sky130::sky130_fd_pr__nfet_01v8_draw,
sky130::sky130_fd_pr__pfet_01v8_draw and
sky130::sky130_fd_pr__cap_mim_m3_1_draw), one cell for each size and gate
side. The wiring is drawn by the script's own few procedures. Device sizes sit
in tables at the top of the script (name, kind, W, L, fingers and nets), with
the row order in a separate list, and the placement is computed from each
device's size. A new size is therefore an edit of one table line. A device of
several fingers is drawn as that many single-finger devices side by side.

.. image:: ring8_layout.png

Floorplan
---------

One unit cell holds a ring stage with the four buffers on its two outputs.
The unit is a single row of devices between two channels of metal3 tracks.
The band-side channel carries only the stage outputs (outn and outp), and the
outer channel carries every other net. The row holds, from left to right:

#. the input pair (M1, M2), the tail devices and the band-code inverters'
   NMOS,
#. the PMOS loads (M3 to M6) and the inverters' PMOS,
#. four band slices. Slice k holds the band switches and shorting PMOS of
   band k, with its two capacitors drawn over them on metal3 and metal4, and
   one buffer fills the room that the capacitors leave.

The second capacitor of a pair is mirrored, so both bottom-plate contacts face
the switches, and each switch node stays within its slice. Devices with a
ring-node terminal stand on the band-side edge of the row, and the others on
the outer edge, so that both the ring-node stubs and the switch-node stubs
stay short. The output risers to the band are at the right end of the unit.

Four units make the block. Stages 1 and 2 sit side by side north of a band of
ring-node tracks, and stages 3 and 4 are the same cell turned through 180
degrees about the centre of the block, south of the band. Each ring node then
leaves one stage at the end of its unit and reaches the next stage across the
band. The hops are of two kinds (stage 1 to 2 and 3 to 4 along the band,
stage 2 to 3 and 4 to 1 across it), and the rotation maps each hop onto
another of its kind. Every band segment is padded to the length of the
longest, and both ends of a hop along the band run to the inner track, so that
the two kinds carry nearly the same riser metal.

Each device terminal goes up through via1 to a vertical metal2 stub and ends
on its net's track through via2. The drain and source stubs leave from the
diffusion contacts, and the gate stub from a via placed 0.45 um past the
source, on a metal1 strip from the one poly contact that the generator draws
on the gate's side. The top plate of each capacitor goes to outp or outn on
metal4, and its bottom plate goes to its switch node on metal4. Via centres
lie on a 10 nm grid (failure note "Vias with no cut").

Taps and supplies
-----------------

Every run of one device kind has its own tap strip on the outer side of the
row. NMOS runs have a substrate tap tied to vss, and each PMOS run sits in its
own n-well with a tap tied to vdda. vss is the only ground. The shared nets
(vdda, vss, vint, vprop and b0 to b3) run through all units of a row and join
the two rows on metal2 connectors west of the units, where their ports are
labelled. vss also ties the two shields of the band. The phase outputs and
fvco are labelled on their buffers' out tracks.

Matching
--------

Every ring node carries the same structures: its own stage's outp or outn
track, the stubs of its drivers, loads, capacitors and two buffers, one band
segment and the receiving stage's gate. The stubs of outp and outn run to the
farther of the two tracks, and each track has an empty track on both sides,
so the complementary nodes see the same metal. The divider buffer (fvco) is
one of the four identical buffers of stage 1, and the matching buffers on
nodes 1 to 7 are the same cell with unlabelled outputs.

Checks
------

``signoff run signoff/ring8.toml --only drc,lvs,pex`` on the layout of commit
8cb0be6, with the stage and buffer sizes of the schematic as it stands, gave
zero DRC errors in the kit's KLayout deck and in Magic's full rules, an LVS
match and a capacitance-only extraction. The block measures ring8.area_um2 =
9687.5 um2 (194.9 by 49.7 um).

``signoff extract signoff/ring8.toml ring8`` writes build/extracted/ring8.spice.
The table lists each net's wire capacitance in that netlist, summed over every
capacitor on the net, coupling included. Device junctions and the MIM
capacitors themselves are not part of it.

.. list-table:: Extracted wire capacitance (layout of commit 8cb0be6)
   :header-rows: 1

   * - Nets
     - Capacitance (fF)
   * - r0 to r3 (stage outp)
     - 30.03 to 30.26
   * - r4 to r7 (stage outn)
     - 30.50 to 30.69
   * - swp0, swp1, swp2, swp3 (stage 1)
     - 4.13, 4.76, 6.09, 8.42
   * - swn0, swn1, swn2, swn3 (stage 1)
     - 5.04, 5.83, 7.24, 9.66
   * - ph0 to ph3
     - 5.28
   * - ph4 to ph7
     - 5.26
   * - fvco
     - 5.59

The coupling between the two outputs of a stage (about 8 fF) is part of each
node's total and acts about twice over, because the two nodes swing in
opposite directions. A switch node sits on its ring node through the shorting
PMOS while its bit is high. Of each ring node's total, the larger share lies
between the node and the bottom plates of its own band capacitors, which
Magic extracts beside the capacitor model's own perimeter term (failure note
"Ring-node totals above 30 fF").

The fault layout_ring8_switch_drain (tests/faults/layout_ring8_switch_drain.patch)
puts the drain of M13 on swp0 in the device table. ``signoff run
signoff/ring8.toml --only faults`` rebuilt the layout with it, and LVS caught
it.

Extracted speed
---------------

The drawn ring runs far slower than its schematic with wire estimates. The
range row of the block's own configuration (ring8_range, at least 4 % overlap
of adjacent bands over 570 to 840 MHz) read as follows on the extracted
netlist of the layout of commit 8cb0be6 (``signoff sim signoff/ring8.toml ring
--corner CORNER -j 1``).

.. list-table::
   :header-rows: 1

   * - Corner
     - Range (MHz)
     - ring8_range
     - Schematic range (MHz)
   * - tt_27C_1v80
     - 260.9 to 546.6
     - -34.93 %
     - 328.2 to 1191.1
   * - ss_125C_1v71
     - 184.2 to 419.5
     - -50.05 %
     - 227.9 to 921.4
   * - ff_n40C_1v89
     - 414.7 to 796.8
     - -5.14 %
     - 530.8 to 1726.4

At the top band the extracted ring runs at 0.46 of its schematic at every corner,
because the drawn wiring and the extracted plate-to-plate charge of the band
capacitors are larger than the whole device load of a node. The ring is
therefore not put back into the loop yet, and the loop's benches still
simulate the schematic with its wire estimates. A resize of the stage for the
drawn wiring, with a second floorplan and differential phase buffers, was drawn
by commit aff0ccf and left the product at commit 517ef82 (see the Ring oscillator
document, section "Drawn ring").
