Pump matching under device mismatch
===================================

What failed
-----------

In ten fixed-seed mismatch samples of the pump bench (``signoff sim
signoff/gonlane.toml pump --corner tt_27C_1v80 --samples 10``), the UP/DN
mismatch over 0.4 V to vdd - 0.4 V reached 5.2 % in cp_p (sample 4) and 10.6 %
in cp_i (sample 8), against the 5 % target. The nominal figures are 2.8 % and
2.5 %. The reference spur stayed below -87 dBc in every sample.

Cause
-----

UP and DN currents come from different mirror chains. DN passes through MPN and
MND as well as the sinks, so the random mismatch of four devices adds up. In
cp_i those devices are small (MPS and MPN 6.4 um2, MNS and MND 10 um2) to keep
2 uA at the density of the 10 uA diode, and their threshold mismatch gives a
sigma of a few percent.

Fix
---

cp_i now uses L = 8 for MPS and MPN (140 um2 each) and L = 20, the longest
channel that the kit's models bin, for MND and MNS (340 um2 each), with the
widths chosen for 2 uA. The long channels also flatten the DN current over
vint, which left the nominal error at 3.4 % with MPN a copy of MPS. MPN was
then made 1.7 % narrower, which centres the error over 0.4 V to vdd - 0.4 V
and leaves 1.9 % nominal.

A DC sweep of cp_i with the kit's mismatch switched on and seeds 1 to 10, in
plain ngspice with the header of the pump bench at tt_27C_1v80, gave 10.6 % for
seed 8 on the old devices, as in the sample run above, and 3.5 % at worst on
the new ones. The row cp_i_match holds the pump bench's cp_i_mismatch_pct to
5 % in each of ten samples. cp_p is unchanged here.
