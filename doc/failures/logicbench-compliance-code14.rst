Compliance case left the loop open at code 14
=============================================

The logic bench's compliance case lowers the ring's K_P until code 14 is the linear choice of the gain calibration at
700 MHz and checks that cp_p keeps its current, that the code is within one step of the linear one, and that the loop
locks. Up to commit 00dd48a the bench computed that K_P for a 0.6 MHz design crossover while the sequencer's
GAIN_TARGET had moved to 0.56 MHz, so the case asked for a K_P 7 % higher than the one that calls for code 14 and
passed. Once the bench took the crossover from the model's calibration (4440094), the run at tt left the loop open
with IP at 5 (case_compliance = 0, 99.2 % of cp_p's current kept).

Cause: code 14 at the design point needs a count difference of 11.7 at code 5, so one count moves the scaled code by
about 8 %. The calibration read 10 (printed as compliance_difference since commit b99b635), 1.7 counts low from the
filter's settling loss, which rounds to 16, and the sequencer ended every rounded 16 in cal_fail.

Fix: the sequencer takes a rounded 16 as 15, the strongest code, and fails only from a rounded 17. The case then
chose code 15 for a linear 14.0 and locked (logic bench at tt, commit 8b4f1a1, case_compliance = 1). The coarse
steps of the proportional pump at both ends of its range (review row N9) remain.
