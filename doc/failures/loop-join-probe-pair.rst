Loop bench aligned the step to a wrong modulator join
=====================================================

After the join of measured ratios to the modulator model learned to forgive the phase probe's move and return
pairs, the ten-cycle loop bench at ss_125C_1v71 read a starting error of -500.8 ps for its 300 ps step, and
model_agreement read 159.9 % (commit a3c1866, ``signoff sim signoff/gonlane.toml loop --corner ss_125C_1v71 -j 1``).

Cause
-----

The alignment run stops a few cycles after the release, so it holds only five ratios of N after the open-loop
D = 4 cycles. A join two pipeline zeros short of the true one differs from them by a single +1 and -1 pair, which
the join now forgives as a probe's pair, and the tie went to the join with fewer leading zeros. The alignment run
and the main run then took different joins, and the reference edge was placed 0.8 ns late.

Fix
---

Among joins with equally few mismatches, align_to_model now prefers the one with the fewest differences of any
kind, so a probe pair is forgiven only where the ratios hold one. The case is a test in tests/test_loopmeas.py,
which fails with the old choice.
