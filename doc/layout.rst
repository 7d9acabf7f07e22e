Layout of ring8
===============

ring8 is drawn in Magic by one script, layout/ring8.tcl, which ``make layout``
runs into build/layout/ring8.gds. Every transistor and MIM capacitor comes from
the PDK's own Magic generators (sky130::sky130_fd_pr__nfet_01v8_draw, its PMOS
and low-threshold counterparts, and sky130::sky130_fd_pr__cap_mim_m3_1_draw),
one cell for each size and gate side. The wiring is drawn by the script's own
few procedures. Device sizes sit in tables at the top of the script (name,
kind, W, L, fingers and nets), with the row order in a separate list, and the
placement is computed from each device's size. A new size is therefore an
edit of one table line.

The fingers column is the layout's own split of a device. A device of several
fingers is drawn as that many single-finger devices side by side, which LVS
merges into the schematic's one device. The split keeps every finger within
the height that the largest capacitor sets for the row (W = 13 um and wider
are drawn in two fingers).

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

Every run of one device kind has a tap strip on the outer side of the row,
joined to the strip of the run before it where both are of one type (a
low-threshold NMOS run beside a standard one, for example). NMOS runs have a
substrate tap tied to vss, and PMOS runs sit in an n-well with a tap tied to
vdda. vss is the only ground. The shared nets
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

``signoff run signoff/ring8.toml -j 1`` on the layout of commit 19303ce, with
the stage sizes of 2b92a1f, gave zero DRC errors in the kit's KLayout deck and
in Magic's full rules, an LVS match and a capacitance-only extraction, and the
fault below was caught. The block measures ring8.area_um2 = 15598 um2 (261.1
by 59.7 um). The lock check passed with the note that this configuration
includes no locked limits file, so its limits are its own.

The row ring8_range runs the ring bench's range mode on the extracted
netlist:

.. list-table:: ring8_range on the extracted ring (layout of commit 19303ce)
   :header-rows: 1

   * - Corner
     - Lowest (MHz)
     - Highest (MHz)
     - wide_overlap_pct (at least 4)
   * - tt_27C_1v80
     - 302.0
     - 1074.0
     - 13.02 (met)
   * - ss_125C_1v71
     - 191.8
     - 749.5
     - -10.77 (missed)
   * - ff_n40C_1v89
     - 505.3
     - 1620.4
     - 15.53 (met)

At ss_125C_1v71 the fastest band ends at 749.5 MHz, short of the 840 MHz that
the wide span asks.

``signoff extract signoff/ring8.toml ring8`` writes build/extracted/ring8.spice.
The table lists each net's wire capacitance in that netlist, summed over every
capacitor on the net, coupling included. Device junctions and the MIM
capacitors themselves are not part of it.

.. list-table:: Extracted wire capacitance (layout of commit 19303ce)
   :header-rows: 1

   * - Nets
     - Capacitance (fF)
   * - r0 to r3 (stage outp)
     - 54.78 to 55.13
   * - r4 to r7 (stage outn)
     - 55.78 to 55.97
   * - coupling of r(k) to r(k+4)
     - 9.82 to 10.19
   * - swp0, swp1, swp2, swp3 (stage 1)
     - 7.05, 8.93, 13.01, 23.46
   * - swn0, swn1, swn2, swn3 (stage 1)
     - 8.47, 10.57, 14.25, 21.25
   * - ph0 to ph3
     - 5.38
   * - ph4 to ph7
     - 5.35
   * - fvco, match1 to match3
     - 5.69
   * - match4 to match7
     - 5.46

The coupling between the two outputs of a stage is part of each node's total
and acts about twice over, because the two nodes swing in opposite
directions. Each switch node's total includes the fringe of its capacitor to
the ring node (9.29 fF for swp3), which the shorting PMOS takes out while the
bit is high. A switch node sits on its ring node through that PMOS.

The fault layout_ring8_switch_drain (tests/faults/layout_ring8_switch_drain.patch)
puts the drain of M13 on swp0 in the device table. The run rebuilt the layout
with it, and LVS failed with 76 NMOS devices in the layout against 80 in the
schematic (parallel devices counted as one).
