Preset did not settle within the sequencer's hold
=================================================

What failed
-----------

With a ladder of ten 9.3 kohm units and 4/0.5 NMOS and 8/0.5 PMOS preset
switches, C_I was still 90 % away from its 0.3 vdda preset at the end of a 320 ns
hold that started from vdda, and 38 to 40 % away from V_mid from either rail, at
ss_125C_1v71 (lpf bench, benches/lpf_preset.sp, schematic).

Cause
-----

Each tap presented about 23 kohm at tt and 27 kohm at ss, and the switches added
more near vdda/2, so the time constant on 10 pF was 0.3 us, against a hold of 320
ns that needs about five time constants. The ladder was sized for 19 uA of
standing current, which it drew all the time.

Fix
---

The ladder has ten 800 ohm units and a foot of three NMOS switches, one on each
preset line, so it draws 225 uA only while a preset is asserted. The transmission
gates are 20/0.5 NMOS and 40/0.5 PMOS. The worst error at the end of the hold is
now 0.31 % at ss_125C_1v71, 0.26 % at tt_27C_1v80 and 0.19 % at ff_n40C_1v89,
most of it the foot's on-resistance. Gates of 10/0.15 and 20/0.15 settled as fast
but leaked about 24 nA into C_I at ss_125C_1v71, so L stays at 0.5 um.
