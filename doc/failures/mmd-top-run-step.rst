Longer step cap in the divider's top run
========================================

What failed
-----------

The fourth run of the mmd bench takes its step cap from the input frequency
(50 steps a fin cycle), which is 9.2 ps at ff_n40C_1v89, where fin runs at
2167 MHz. With the 16.7 ps cap of the 1.2 GHz runs instead, the run's deck
(run by itself at ff_n40C_1v89 with only the written vectors saved) stored
20,122 time points in place of 27,570 but took 119.6 s of CPU against 100.3 s
with the usual cap. Every divider cycle had the same count in both runs, and
neither showed a glitch.

Cause
-----

The Newton iterations set the CPU time, and they barely changed (116,202
against 116,361). With the longer cap each stored point needed more
iterations, so the points that it removed saved only their storage, which the
saved-vector list already removes. The difference in CPU time comes from the
load of the shared machine.

Fix
---

The cap stays at 50 steps a fin cycle. The bench now saves only the vectors
that each run writes (the Multi-modulus divider document, section Run time).
