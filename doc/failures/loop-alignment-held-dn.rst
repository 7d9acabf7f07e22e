Alignment run with the detector held at DN
==========================================

With the detector and pumps of December 2026, the loop bench's first run at ss_125C_1v71 failed on its last step
("Timestep too small", at the run's stop time, in the follower of cp_i or cp_p), twice, at stop times of 84 ns and
76 ns. A run of the same deck that stopped before the release finished.

Cause: the first run stops after the release without another reference edge, so the detector saw divider edges
alone and held DN for 20 to 30 ns, which drove each pump's output and its dummy follower far from their normal
range. The solver then failed to place the final point. The cause inside the pump was not traced further.

Fix: the first run's reference resumes 16 ns after the last edge of the hold, and the divider edge that the main run
aligns to is taken before that. The main run has a reference edge within a divider cycle of the release, so it
never holds DN for long.
