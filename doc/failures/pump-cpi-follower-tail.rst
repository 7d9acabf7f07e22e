cp_i sink bias pulled high by the follower tail
===============================================

What failed
-----------

In the loop bench's ten counted cycles at ss_125C_1v71, started in lock with a
300 ps phase error, cp_i delivered a net -0.90 fC, while 2.4 uA on the run's
own detector errors (3698 ps in all) gives +8.9 fC. The divider lagged, so the
integral pump pushed vint the wrong way over the whole window (commit 3e31966,
``signoff sim signoff/gonlane.toml loop --corner ss_125C_1v71 -j 1 --out
build/signoff/loop-ss-cpi-charge-before``, charge of the ``i_cp_i`` column of
loop.dat from the release to the tenth counted reference edge).

Cause
-----

The loop deck starts every node from operating points of its parts and then
sets vint to the lock voltage. In the operating point of the IP without the
logic and the ring, vint sits at 0.07 V, so cp_i's follower starts with dum at
0.41 V, its tail node tl at 2 mV and its tail MB5 deep in triode. MB5 was an
L = 20 copy of MNS, with 340 um2 of gate on vbn. As the follower pulled dum up
to vint, tl rose and MB5 left triode, and the channel charge that it gave up
went onto vbn through its gate. vbn carries the gates of MND, MNS and MB5
(about 1000 um2 at L = 20) and is restored only by MND at 2 uA, so it stood
25 mV above its own operating point at the first counted edge and still 18 mV
above it at the tenth. The sink ran stronger by that much, dum sat 20 to 39 mV
below vint, and both the sink's excess and each move of sp and sn from dum to
out took charge from vint.

A replay of the run's ref and div edges into pfd and cp_i alone, with vint
held at the run's 0.8400 V, shows this without the rest of the loop. It was run
with the tool of commit 8f4bae3 on the folders of the loop runs before and
after the fix, for example ``python3 tools/cp_i_replay.py
build/signoff/loop-ss-cpi-charge-before/spec/loop/ss_125C_1v71 --start loop
--out build/cp_i_replay/before-loop-start``. With ``--start loop`` cp_i and the
bias block start from the loop deck's values at the run's own start, and with
``--start own`` from their operating point 20 ns before the release.

.. list-table::
   :header-rows: 1

   * - Start of cp_i and bias
     - cp_i
     - Net charge (fC)
     - vbn at the first counted edge (V)
     - dum - vint (mV)
   * - loop deck's values
     - MB5 L = 20
     - -0.63
     - 0.6581
     - -36.9
   * - own operating point
     - MB5 L = 20
     - +5.80
     - 0.6326
     - -0.2
   * - loop deck's values
     - MB5 L = 1
     - +5.45
     - 0.6337
     - -4.0
   * - own operating point
     - MB5 L = 1
     - +5.74
     - 0.6330
     - -0.2

The excess on vbn decays with a time constant of about 240 ns in the first
row, so a kick of this size would still be a quarter of its first value after
the sequencer's 33-cycle hold (330 ns) in the product, wherever C_I is preset
from a low vint.

Fix
---

MB5 is now L = 1, W = 2, with 2 um2 of gate, and its tail no longer needs to
match anything. In an operating point of cp_i and the bias block alone (vint at
0.9 V, 0.84 V at ss; a plain ngspice deck not kept in the repository) it
carries 1.72 uA at tt_27C_1v80, 1.87 uA at ss_125C_1v71 and 1.62 uA at
ff_n40C_1v89, against 1.82, 1.87 and 1.83 uA for the L = 20 device, so the
follower keeps its speed.

After the fix the same loop run gives cp_i +5.31 fC over the ten cycles, with
lock_sign 0 and model_agreement 3.72 % (commit 0763db7, ``signoff sim
signoff/gonlane.toml loop --corner ss_125C_1v71 -j 1 --out
build/signoff/loop-ss-cpi-charge-after``). The 2.4 uA figure of that run's
errors is +8.8 fC. The rest of the gap belongs to the pump itself and appears
from its own operating point too: for errors of a few hundred picoseconds to
1.4 ns each cycle's charge follows 1.98 uA, the pump's DC current, where the
model's 2.4 uA is the slope between 80 ps early and 40 ps late, and the static
offset takes 0.15 fC a cycle (the balance point of about 60 ps at ss).
