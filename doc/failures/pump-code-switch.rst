cp_p charge after an I_P code change
====================================

What failed
-----------

In the first typical transistor loop, vprop rose 20.7 mV on average from 50 to
150 ns after the 300 ps release step, about four times what the step asks of
the proportional pump, and vint then integrated the offset away. The loop had
written the I_P code two reference cycles before the release.

The replay case of the pump bench feeds pfd, both pumps and the filter with the
loop's detector sequence (N = 6, F = 124, the modulator's own divider phase plus
a 300 ps step) and compares the charge of each pump with I times the added phase
error. With the code switched from 5 to 3 22 ns before the step, as the
sequencer does after the gain calibration, the old cp_p gave
replay_charge_ratio_p = 1.54 (benches/pump.py on the schematics before this
change, tt_27C_1v80). cp_i gave 0.98.

Cause
-----

Each code bit connected the gates of its source and sink groups to ibias and
vbn through pass gates, and parked them at the rails when the bit was 0. A bit
that turns on shares the charge of its large gates (up to 1 pF for the L = 4
sinks) with the bias lines. In a scratch transient of the replay at tt, ibias
jumped from 0.61 V to 1.11 V and vbn fell from 0.70 V to 0.39 V when the code
went from 0 to 3. The sources came back within 40 ns, but vbn is fed by MPN
from the disturbed ibias and took 80 ns. In between every detector pulse
pumped UP only, the dummy node ran up to 1.68 V, and vprop rose 23 mV from 50
to 120 ns after the step, which matches the loop.

A second, smaller error came from the dummy follower. Its 8 uA tail could not
hold dum while a 1 to 3 ns pulse steered the 24 uA sink into it, so dum fell
by 80 mV in a 2 ns UP pulse, and the sink drain took charge from out when it
met it again at the reset. With the code held at 3 this left 95 % of the
linear charge (scratch replay, tt).

Fix
---

Every source and sink group now has its gate wired to ibias or vbn for good,
and the code bit switches the group's drain through a transmission gate (MPC,
MNC for the sources, MPK, MNK for the sinks). A group that is off keeps its
gate at the bias, so a code change leaves the bias lines alone and a group
that turns on carries its current at once. The drain switch carries no
precision, because the L = 2 and L = 4 groups have a high output resistance.
The follower tail is three units (24 uA), with 1.8 pF on dum.

After the fix the replay gives replay_charge_ratio_p = 0.999 and
replay_charge_ratio_i = 0.983 (signoff sim pump, tt_27C_1v80, schematic). The
DC currents and their mismatch are unchanged within 0.2 %.
