cp_p source current set by the supply ramp
==========================================

What failed
-----------

The UP current of cp_p depended on how the supply came up, while its DN current
did not. In the pump deck of the model bench at tt_27C_1v80 (code 5, out held at
0.9 V, supply ramped from 0 to 1.8 V in 1 us and read over 4 to 5 us), cp_p gave
30.35 uA UP and -40.93 uA DN in that bench's log, against 39.29 uA and
-39.83 uA with the supply at DC from the operating point. A rerun of the ramped
deck in plain ngspice, without the HSPICE compatibility mode that signoff
selects, gave 29.94 uA and -39.78 uA. An earlier model bench run at ff_n40C_1v89
reported 7.9 uA UP against 41.5 uA DN.

Cause
-----

The gates of each source group (gp0 to gp3) were connected to ibias through a
single PMOS (MPG0 to MPG3) with its gate on the inverted code bit and its body
on vdda. In operation ibias sits 1.1 to 1.25 V below vdda, so the pass device
sees about 0.6 V of gate drive with over 1 V of back bias and hardly conducts.
While the supply rises and before the bias block starts, ibias follows vdda and
the pass device charges the gp nodes with it (0.96 V at 0.6 us in the 1 us ramp
at tt). When the bias starts and ibias falls to about 0.6 V, the pass device
loses its drive and discharges the large source gates only by subthreshold
current. At tt, gp2 was still at 0.698 V at 2 us and 0.640 V at 5 us with ibias
at 0.614 V, and at ff_n40C_1v89 it stood at 0.741 V at 5 us with ibias at
0.643 V. Even from
the operating point the leakage of the parking PMOS (MPO) held each gp node
about 0.4 mV above ibias at tt and 1 mV at ss_125C_1v71, which cost 0.4 % and
0.8 % of the UP current.

The same holds when a bit is set with the supply up, because the gates then
start from vdda. In a step from code 1 to code 5 at ff_n40C_1v89 (plain
ngspice, supply at DC, ip2 raised at 5 us, currents over 9 to 10 us), cp_p gave
8.20 uA UP against -31.46 uA DN, with gp2 at 0.733 V.

The sink gates (gn0 to gn3) were never affected, because their NMOS pass
devices carry vbn (about 0.7 V) with the full supply on the gate. The dummy
follower and vbn settled to the same voltages in the ramped and DC decks.
cp_i has no pass devices, since its one source and one sink are wired straight
to ibias and vbn, and its current was the same after every ramp.

Fix
---

Each MPG now has a minimum-size NMOS in parallel (MNP0 to MNP3), gated by the
code bit itself, which makes a complementary pass gate. With the bit at 1 the
NMOS has over 1 V of gate drive at the level of ibias, so the gp nodes follow
ibias at any supply ramp. With the bit at 0 both devices are off and MPO parks
the gates at vdda as before.

Runs
----

The check is a plain ngspice transient with the kit's corner library (``.lib``
tt, ss or ff, ``.temp`` and ``vdd`` of the corner) and the bias, cp_i, cp_p and
lpf netlists of this tree. Three copies of the pump deck of the model bench, at
code 5 with the outputs held at vdd/2, run in one 15 us transient. The first has
the supply at DC and the other two ramp it from 0 V in 1 us and 10 us. Currents
are averaged over 4 to 5 us for the 1 us ramp and over 14 to 15 us for the
others. Note that the kit's ss and ff libraries use nominal resistors, so the
bias current and the absolute pump currents differ from those of the signoff
corners.

.. list-table:: cp_p code 5 UP and DN current (uA), before and after the pass gate
   :header-rows: 1

   * - Corner
     - Schematic
     - DC supply
     - 1 us ramp
     - 10 us ramp
   * - tt_27C_1v80
     - before
     - 39.29 / -39.83
     - 29.92 / -39.78
     - 33.04 / -39.80
   * - tt_27C_1v80
     - after
     - 39.46 / -39.83
     - 39.46 / -39.83
     - 39.46 / -39.83
   * - ss_125C_1v71
     - before
     - 50.67 / -51.39
     - 50.67 / -51.39
     - 50.67 / -51.39
   * - ss_125C_1v71
     - after
     - 51.10 / -51.39
     - 51.10 / -51.39
     - 51.10 / -51.39
   * - ff_n40C_1v89
     - before
     - 30.93 / -31.49
     - 6.94 / -31.46
     - 8.56 / -31.46
   * - ff_n40C_1v89
     - after
     - 31.07 / -31.49
     - 31.07 / -31.49
     - 31.07 / -31.49

After the change the ramped and DC currents agree to better than 0.01 % at all
three corners, and the code step at ff_n40C_1v89 gave 31.07 uA UP and
-31.49 uA DN, with gp2 equal to ibias (0.643 V). The cp_i currents in the same runs (1.944 / -1.964 uA at tt,
2.364 / -2.377 uA at ss, 1.625 / -1.651 uA at ff) were the same for every
supply before and after. At ss the high leakage had already discharged the gp
nodes before the reading, which is why the ramp showed no error there.

The pump bench now also ramps the supply and prints ramp_mismatch_pct. Its
run at tt_27C_1v80 after the change (``signoff sim signoff/gonlane.toml pump
--corner tt_27C_1v80 --samples 0``) gave ramp_mismatch_pct = 3e-7,
ref_spur_dbc = -101.4 and up_dn_mismatch_pct = 2.36. The ramp deck of that
bench, rerun in plain ngspice on the earlier cp_p, gave 23.8 %. The bench was
not rerun at ss_125C_1v71 or ff_n40C_1v89.

The pass gates were later removed. Every group gate of cp_p is now wired to
ibias or vbn for good, and the code bits switch the group drains (failure note
"cp_p charge after an I_P code change"). The ramp case of the pump bench gave
ramp_mismatch_pct = 6e-4 at tt_27C_1v80 on that circuit.
