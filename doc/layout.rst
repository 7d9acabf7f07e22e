Layout of ring8
===============

ring8 is drawn in Magic by one script, layout/ring8.tcl, which ``make layout``
runs into build/layout/ring8.gds. Every transistor and MIM capacitor comes from
the PDK's own Magic generators (sky130::sky130_fd_pr__nfet_01v8_draw, its PMOS
and low-threshold counterparts, and sky130::sky130_fd_pr__cap_mim_m3_1_draw),
one cell for each size and gate side. The wiring is drawn by the script's own
few procedures. Device sizes sit in tables at the top of the script (name,
kind, W, L, fingers and nets), with the row order in separate lists, and the
placement is computed from each device's size. A new size is therefore an
edit of one table line.

The fingers column is the layout's own split of a device. A device of several
fingers is drawn as that many single-finger devices side by side, which LVS
merges into the schematic's one device. The split keeps every finger within
the height of its row (the diode loads M5 and M6 and the tail devices M8 and
M9 are drawn in two fingers).

.. image:: ring8_layout.png

Floorplan
---------

One unit cell holds a ring stage with its four buffers. The unit has two rows
of devices, each with its own channel of metal3 tracks:

* The front row holds every device with a terminal on a ring node, and the
  band switches beside their shorting PMOS. A channel on its band side
  carries only the stage inputs and outputs (inp, inn, outn and outp), and
  the outer channel above it carries the switch nodes, the buffers' inner
  nets and outputs, the switch enables, tail and the supplies.
* The back row, beyond the outer channel, holds the tail devices (M7 to M9)
  and the band-code inverters, which touch no ring node. Its own channel
  above it carries their nets and the shared nets vint, vprop and b0 to b3.

Five nets belong to both rows (tail and en0 to en3). Each has a track in
both channels, joined by a metal2 link west of both rows, where no device
stub crosses. vdda and vss have tracks in both channels and are joined at
the block's west edge with the other shared nets.

The front row is cut into four entries, each with one pair of band
capacitors drawn over it on metal3 and metal4:

.. list-table:: Front row of a unit, west to east (layout of commit aff0ccf)
   :header-rows: 1

   * - Entry
     - Devices
     - Capacitors
     - Width (um)
   * - 1
     - input pair, bit 3 switches and shorting PMOS, loads
     - C7, C8
     - 29.6
   * - 2
     - buffers 2 and 3, bit 2 switches and shorting PMOS
     - C5, C6
     - 40.3
   * - 3
     - buffers 0 and 1, bit 1 switches and shorting PMOS
     - C3, C4
     - 40.3
   * - 4
     - bit 0 switches and shorting PMOS
     - C1, C2
     - 15.0

The second capacitor of a pair is mirrored, so both bottom-plate contacts
face the middle of the entry, where the pair's switches stand. Devices with
a ring-node terminal stand on the band-side edge of the front row and the
others on its outer edge, so that both the ring-node stubs and the
switch-node stubs stay short. The output risers to the band are at the east
end of the unit, which is 132.4 um long. With the single-ended buffers of
the first pass (four devices each) it was 96.2 um long (layout of commit
26e7e8b). The differential buffers have nine devices each, and entries 2 and
3 are now set by their devices rather than by their capacitors.

Four units make the block. Stages 1 and 2 sit side by side north of a band of
ring-node tracks, and stages 3 and 4 are the same cell turned through 180
degrees about the centre of the block, south of the band. Each ring node then
leaves one stage at the end of its unit and reaches the next stage across the
band. The hops are of two kinds (stage 1 to 2 and 3 to 4 along the band,
stage 2 to 3 and 4 to 1 across it), and the rotation maps each hop onto
another of its kind. Every band segment is padded to the length of the
longest (8.66 um), and both ends of a hop along the band run to the inner
track, so that the two kinds carry nearly the same riser metal.

Each device terminal goes up through via1 to a vertical metal2 stub and ends
on its net's track through via2. The drain and source stubs leave from the
diffusion contacts, and the gate stub from a via placed 0.45 um past the
source, on a metal1 strip from the one poly contact that the generator draws
on the gate's side. The top plate of each capacitor goes to outp or outn on
metal4, and its bottom plate goes to its switch node on metal4. Via centres
lie on a 10 nm grid (failure note "Vias with no cut").

Taps and supplies
-----------------

Every run of one device kind has a tap strip on the outer side of its row,
joined to the strip of the run before it where both are of one type (a
low-threshold NMOS run beside a standard one, for example). NMOS runs have a
substrate tap tied to vss, and PMOS runs sit in an n-well with a tap tied to
vdda. vss is the only ground. The shared nets (vdda, vss, vint, vprop and b0
to b3) run through all units of a row and join the two rows on metal2
connectors west of the units, where their ports are labelled. vss also ties
the two shields of the band. The phase outputs and fvco are labelled on
their buffers' out tracks.

Matching
--------

Every ring node carries the same structures: its own stage's outp or outn
track, the stubs of its drivers, loads, capacitors and two buffers, one band
segment and the receiving stage's gate. The stubs of outp and outn run to the
farther of the two tracks, and each track has an empty track on both sides,
so the complementary nodes see the same metal. Every buffer reads both
outputs of its stage (inp on r(k), inn on r(k+4)), and both gate stubs run
to the farther of the two tracks, so each buffer loads the two outputs with
the same wire. The two buffers whose inp is outn (entry 2) and the two whose
inp is outp (entry 3) stand in the same order, with their inner nets and
outputs on the same track rows, so every phase line has the same
neighbours. The divider buffer (fvco) is one of the four identical
buffers of stage 1, and the matching buffers on nodes 1 to 7 are the same
cell with unlabelled outputs.

Checks
------

``signoff run signoff/ring8.toml -j 1`` on the layout of commit aff0ccf, with
the stage sizes of 91a7a66 and the differential buffers of ea8a04a, gave zero
DRC errors in the kit's KLayout deck and in Magic's full rules, an LVS match
of 228 devices and 17 ports and a capacitance-only extraction, and the fault
below was caught. The block measures ring8.area_um2 = 29866 um2 (270.7 by
110.3 um), against 15598 um2 for the one-row floorplan of the first pass. The
back rows fill about a quarter of their units' length, and the rest of their
strip is empty. The lock check passed with the note that this configuration
includes no locked limits file, so its limits are its own.

The row ring8_range runs the ring bench's range mode on the extracted
netlist:

.. list-table:: ring8_range on the extracted ring (layout of commit aff0ccf)
   :header-rows: 1

   * - Corner
     - Lowest (MHz)
     - Highest (MHz)
     - wide_overlap_pct (at least 4)
   * - tt_27C_1v80
     - 314.9
     - 1167.4
     - 10.31 (met)
   * - ss_125C_1v71
     - 191.9
     - 798.8
     - -4.90 (missed)
   * - ff_n40C_1v89
     - 542.8
     - 1817.9
     - 14.06 (met)

At ss_125C_1v71 the fastest band ends at 798.8 MHz, short of the 840 MHz
that the wide span asks. The first pass ended there at 749.5 MHz (layout of
19303ce with the stage sizes of 2b92a1f).

On the layout of commit 26e7e8b, which still carried the single-ended phase
buffers, the bench stopped at band 15 at every corner with "0 cycles between
16.3 and 29.7 ns". The ring oscillated there, but the buffers no longer
switched fully on the narrower swing of the stage of 91a7a66 (ph0 stayed
between 0.62 and 1.74 V at ss_125C_1v71), and the bench counts a rising edge
at half the supply only after the wave has fallen below 0.6 of that level.

Extracted capacitance
---------------------

``signoff extract signoff/ring8.toml ring8`` writes build/extracted/ring8.spice.
The table lists each net's wire capacitance in that netlist, summed over every
capacitor on the net, coupling included. Device junctions and the MIM
capacitors themselves are not part of it. All three layouts carry the stage
sizes of 91a7a66.

.. list-table:: Extracted wire capacitance (fF)
   :header-rows: 1

   * - Nets
     - One row (ae0e180)
     - Two rows (26e7e8b)
     - Two rows, differential buffers (aff0ccf)
   * - r0 to r3 (stage outp)
     - 65.41 to 65.76
     - 61.47 to 61.67
     - 65.75 to 65.95
   * - r4 to r7 (stage outn)
     - 66.36 to 66.55
     - 61.69 to 62.01
     - 66.36 to 66.68
   * - r0 to its own switch nodes
     - 26.23
     - 26.26
     - 26.26
   * - coupling of r(k) to r(k+4)
     - 10.03 to 10.40
     - 8.85 to 9.03
     - 10.02 to 10.19
   * - swp0, swp1, swp2, swp3 (stage 1)
     - 9.09, 11.70, 19.34, 32.68
     - 8.31, 11.58, 17.70, 30.08
     - 8.35, 11.58, 18.22, 30.10
   * - swn0, swn1, swn2, swn3 (stage 1)
     - 10.49, 13.07, 18.94, 30.89
     - 8.97, 13.69, 19.87, 31.76
     - 8.96, 12.64, 18.53, 31.79
   * - ph0 to ph3
     - 6.07
     - 5.59
     - 7.67
   * - ph4 to ph7
     - 6.12
     - 5.65
     - 7.72
   * - fvco, match1 to match3
     - 6.35
     - 7.53
     - 12.48
   * - match4 to match7
     - 6.91
     - 7.63
     - 12.49

The first two layouts carry the single-ended buffers of the first pass, and
the third the differential buffers of ea8a04a. The rise from the second
layout to the third follows mostly from the longer unit (36 um at about
0.1 fF per um).

About 26 fF of each ring node lies between the node and the bottom plates of
its own four capacitors. It comes with the kit's capacitor cells and not
with the wiring (failure note "Ring-node totals above 30 fF"). While a band
bit is high, the shorting PMOS ties the switch node to its ring node and
this part carries no charge. While the bit is low, it adds to the band
capacitor. The wire along a unit costs about 0.1 fF per um of unit length.

The coupling between the two outputs of a stage is part of each node's total
and acts about twice over, because the two nodes swing in opposite
directions. Each switch node's total includes its plate's share to the ring
node (13.36 fF for swp3). A switch node sits on its ring node through the
shorting PMOS while its bit is high.

Fault
-----

The fault layout_ring8_switch_drain (tests/faults/layout_ring8_switch_drain.patch)
puts the drain of M13 on swp0 in the device table. The run rebuilt the layout
with it, and LVS failed with 76 NMOS devices in the layout against 80 in the
schematic (parallel devices counted as one).
