Pump sample spur read before the loop settled
=============================================

What failed
-----------

The pump bench read each mismatch sample's reference spur from the integer
loop at 2.5 us, before its static offset had settled. In sample 1 at
tt_27C_1v80 that run read -96.2 dBc at a static offset of 83.4 ps (commit
3e31966, ``signoff sim signoff/gonlane.toml pump --corner tt_27C_1v80 -j 1``).
The same loop run for 6 us settled at 124.6 ps and read -87.2 dBc, so the
printed figure lay 9 dB below the sample's own spur. The figure was also the
bench's costliest part, since every sample repeated the 2.5 us loop.

Cause
-----

The loop's tail after lock decays by 1/e in about 1 us (Phase detector and
charge pumps, section Run time). A sample whose balance point lies far from
where the loop starts is still moving at 2.5 us. The spur changes with the
offset, so a reading on the tail can lie on either side of the settled one.

Fix
---

A sample now reads its spur at cp_i's balance point, where the integer loop
settles. In a 500 ns run the divider follows a servo on cp_i's own charge in
place of the oscillator, with its lag moved once a cycle, between 3.5 and
4.5 ns after each reference edge, by half the step that balances the charge
that cp_i has delivered so far. The filter settles for 30 cycles and the
ripple of vprop and vint is read over the last 20, as in the loop. The run
fails when cp_i's charge over those 20 cycles exceeds 0.5 ps of its current.
The run's own servo charge is used for this, because ngspice's ``meas integ``
of cp_i's current on the stored points read 0.0022 fC a cycle where the servo
held 1e-5 fC a cycle.

The nominal run at each corner keeps the 2.5 us loop and its figures. The
agreement of both readings is recorded in CPU time of the benches, section
Pump mismatch samples.
