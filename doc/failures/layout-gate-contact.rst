Gate contacts of the generated transistors
==========================================

What failed
-----------

The first full layout of ring8 passed LVS but failed DRC. The kit's KLayout
deck found 184 metal1 areas under 0.083 um2 (m1.6), and after that was mended
248 metal1 spacings under 0.14 um (m1.2), with Magic's full rules agreeing.

Cause
-----

The devices were first drawn with a poly contact at both ends of the gate,
and only one was wired. The other kept the generator's own metal1 pad over a
single mcon, 0.29 by 0.23 um, which is under the minimum area. Drawing the one
contact that is wired (topc or botc) removed those pads, but then the
generator centres the device's bounding box, which the single contact makes
longer on its own side. The diffusion moved by 0.155 um (NMOS) or 0.1775 um
(PMOS) away from the contact, so the script's gate strip landed 0.155 um from
where it was computed and came within 0.14 um of the drain and source
strips.

Fix
---

Each device cell is drawn with its one gate contact, and its instance is
placed half of (gate-to-contact distance + 0.035 um) towards that contact, so
the diffusion is centred on the row again. The gate strip then clears the
drain and source strips by 0.145 um.
