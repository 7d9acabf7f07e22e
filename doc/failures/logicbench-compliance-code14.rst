Compliance case left the loop open at code 14
=============================================

The logic bench's compliance case lowers the ring's K_P until code 14 is the linear choice of the gain calibration at
700 MHz and checks that cp_p keeps its current, that the code is within one step of the linear one, and that the loop
locks. Up to commit 00dd48a the bench computed that K_P for a 0.6 MHz design crossover while the sequencer's
GAIN_TARGET had moved to 0.56 MHz, so the case asked for a K_P 7 % higher than the one that calls for code 14 and
passed. Once the bench took the crossover from the model's calibration (4440094), the run at tt left the loop open
with IP at 5 (case_compliance = 0, 99.2 % of cp_p's current kept).

Cause (inferred, not traced, because the run does not print the count difference): code 14 at the design point
needs a count difference of 11.7 at code 5, so one count moves the scaled code by about 8 %, and a difference one or
two counts low from the filter's settling loss takes the scaled code past 15, which the sequencer refuses.

Fix: open. The proportional pump's steps are coarse at both ends of its range (review row N9); a finer pump, or a
longer calibration window at high codes within the lock_time limit, would give the calibration the resolution it
lacks. The case stays in as a listed miss (logic_compliance in the pending list).
