Layout of ring8
===============

ring8 is drawn in Magic by one script, layout/ring8.tcl, which ``make layout``
runs into build/layout/ring8.gds. Every transistor and MIM capacitor comes from
the PDK's own Magic generators (sky130::sky130_fd_pr__nfet_01v8_draw,
sky130::sky130_fd_pr__pfet_01v8_draw and
sky130::sky130_fd_pr__cap_mim_m3_1_draw), one cell for each size. The wiring
is drawn by the script's own few procedures. Device sizes sit in tables at the
top of the script (name, kind, W, L, fingers and nets, in row order), and the
placement is computed from them, so a new size is an edit of its table line.

.. image:: ring8_layout.png

Floorplan
---------

One unit cell holds a ring stage with the four buffers on its two outputs.
The unit is a single row of devices between two routing channels of metal3
tracks, with the band capacitors drawn over the row on metal3 and metal4.
From left to right the row holds the stage's NMOS, the stage's PMOS, the
buffers' PMOS and the buffers' NMOS. The input pair (M1, M2) is at the left
end and the output risers are at the right end.

Four units make the block. Stages 1 and 2 sit side by side north of a band of
ring-node tracks, and stages 3 and 4 are the same cell turned through 180
degrees about the centre of the block, south of the band. Each ring node then
leaves one stage at the end of its unit and reaches the next stage across the
band. The hops are of two kinds (stage 1 to 2 and 3 to 4 along the band,
stage 2 to 3 and 4 to 1 across it), and the rotation maps each hop onto
another of its kind. Every band segment is padded to the length of the
longest, and both ends of a hop along the band run to the inner track, so that
the two kinds carry nearly the same riser metal.

.. list-table:: Unit channels, listed from the band outwards
   :header-rows: 1

   * - Channel
     - Tracks
   * - gate (band side)
     - vint, vprop, b0 to b3, outn, outp and vdda, with an empty track on
       each side of outn and outp
   * - outer
     - en0 to en3, tail, the eight switch nodes (shared with the buffers'
       mid and out nets) and vss

Each device terminal goes up through via1 to a vertical metal2 stub and ends
on its net's track through via2. The drain and source stubs leave from the
diffusion contacts, and the gate stub from a via placed 0.45 um past the
source, on a metal1 strip from the one poly contact that the generator draws
on the gate's side. The top plate of each capacitor goes south on metal4 to
outp or outn, and its bottom plate goes north on metal4 to its switch node.

Taps and supplies
-----------------

Each NMOS group has a substrate tap strip on its outer side, tied to vss, and
the PMOS group sits in one n-well with a tap strip on its band side, tied to
vdda. vss is the only ground. The shared nets (vdda, vss, vint, vprop and
b0 to b3) run through all units in a row and join the two rows on metal2
connectors west of the units, where their ports are labelled. vss also ties
the two shields of the band. The phase outputs and fvco are labelled on their
buffers' out tracks.

Matching
--------

Every ring node carries the same structures: its own stage's outp or outn
track, the stubs of its drivers, loads, capacitors and two buffers, one band
segment and the receiving stage's gate. Stubs of outp and outn run to the
farther of the two tracks, and the stubs of all four buffers in a unit run to
the farthest of their tracks, so the complementary nodes and the buffers see
the same metal. Because each ring node track lies between two static tracks
at equal spacing, outp and outn also see the same neighbours. The divider
buffer (fvco) is one of the four identical buffers of stage 1, and the
matching buffers on nodes 1 to 7 are the same cell with unlabelled outputs.

Checks
------

``signoff run signoff/ring8.toml --only drc,lvs,pex`` on the layout of commit
eb19990 gave zero DRC errors in the kit's KLayout deck and in Magic's full
rules, an LVS match and a capacitance-only extraction. The block measures
ring8.area_um2 = 10488 um2 (184.7 by 56.8 um).

``signoff extract signoff/ring8.toml ring8`` writes build/extracted/ring8.spice.
The table lists each net's wire capacitance in that netlist, summed over every
capacitor on the net, coupling included. Device junctions and the MIM
capacitors themselves are not part of it.

.. list-table:: Extracted wire capacitance (layout of commit eb19990)
   :header-rows: 1

   * - Nets
     - Capacitance (fF)
   * - r0 to r3 (stage outp)
     - 40.99 to 41.34
   * - r4 to r7 (stage outn)
     - 41.11 to 41.32
   * - coupling of r(k) to r(k+4)
     - 10.87 to 11.12
   * - swp0, swp1, swp2, swp3 (stage 1)
     - 12.16, 13.52, 13.66, 16.44
   * - swn0, swn1, swn2, swn3 (stage 1)
     - 12.87, 12.96, 13.67, 17.09
   * - ph0 to ph3
     - 8.40
   * - ph4 to ph7
     - 8.50
   * - fvco
     - 8.44

The coupling between the two outputs of a stage is part of each node's total
and acts about twice over, because the two nodes swing in opposite
directions. The schematic's wire estimates (5 fF on a ring node and 10 fF on a
phase line) are well below these values.

The fault layout_ring8_switch_drain (tests/faults/layout_ring8_switch_drain.patch)
puts the drain of M13 on swp0 in the device table. ``signoff run
signoff/ring8.toml --only faults`` rebuilt the layout with it, and LVS failed
with 96 NMOS devices in the layout against 100 in the schematic.
