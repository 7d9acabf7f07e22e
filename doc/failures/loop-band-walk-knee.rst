Loop bench locked another band than the search at ff
====================================================

At ff_n40C_1v89 the loop bench of commit 8c0285f walked the bands from band 8 by steps of
round(log(target/held)/log 1.11) and stopped once the step rounded to 0. It went 8, 6, 5 and took band 5,
whose held frequency lies within half a band step of the target. Band 5 reaches the target at 0.80 V, on the
knee of its curve (K_I 189 MHz/V at 0.797 V, 60 MHz/V at 0.698 V). The logic's search and the settling bench
take band 4 at 0.96 V, whose held frequency lies nearer the target, because the bands at ff are narrower than
the 11 % step that the walk assumed. The ten-cycle rows at ff therefore judged another loop than the settling
run.

Each bench had its own walk, and the model a third. They now share one function, model/bandwalk.py, which
repeats the sequencer's binary search and its choice of the nearest band tried. tests/test_bandwalk.py
compares it with the RTL's choice in Icarus on seven tables, one of them a knee like the one at ff, and shows
that the old walk disagrees there.
