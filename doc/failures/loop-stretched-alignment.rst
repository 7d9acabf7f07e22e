Alignment stretched to the moved C_I
====================================

Every corner moves C_I once after the first alignment run (by +271, -148 and -62 ppm at tt, ss and ff), and the
alignment run was then repeated with the moved C_I, at 2.5 minutes a run at ff_n40C_1v89. To save that run, the
first run's divider edges were scaled about zero by the held frequency over the target, which is how a uniform
move of the oscillator's frequency shifts them (commit b373dc1). In run loop-ff-after of that commit the
oscillator edges of the moved main run matched the scaled ones to 0.5 ps up to the release, yet the divider edge
that the detector first sees came 3.2 ps early, and the loop started with a corrected error of 297.37 ps instead
of 300.36 ps.

The divider's delay from its oscillator edge, read at the crossings, scatters between 179.5 and 183.4 ps from
edge to edge and from run to run with the 27 ps time step. A repeated alignment run is exact because it takes the
same time steps as the main run up to the aligned edge, while a scaled one carries that scatter into the start.
The 3 ps also reach the model comparison, which starts the model from the 300 ps step.

The alignment run is made with the moved C_I again (commit 30f4821). The held frequency now comes from a run
that stops 2 ns after the last hold edge, just past the release, so a move costs that short run instead of a
whole alignment run (section Run time of the Closed-loop bench document).
