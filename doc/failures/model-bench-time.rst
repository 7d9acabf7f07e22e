Model bench past its time limit
===============================

What failed
-----------

With measured tuning curves, the model bench (signoff sim model, schematic)
took 12.7 minutes at tt_27C_1v80 and 8.5 minutes at ss_125C_1v71, and at
ff_n40C_1v89 it was stopped at its 25-minute limit after 1427 CPU seconds. The
aim is under 8 CPU minutes a corner.

Cause
-----

Every band that reached 600 to 800 MHz got a curve over the whole control range,
50 mV apart, for lock points on a 10 MHz grid. At ff_n40C_1v89 each band spans
about 25 % in frequency, so eight bands reach the span, and a ring8 transient
step costs two to three times as much as at the typical corner. The walk also
measured every band between band 8 and the span.

Fix
---

The curves now cover 0.1 V either side of the lock points of 600, 700 and
800 MHz in every band that reaches them (at least 0.3 V), and V_mid where the
search chooses the band. The grid widens to 200 mV above vdd/2 + 0.1 V, where the
curve bends gently, and the walk skips a band that lies two bands clear of the
span. The spur sweep and the jitter estimate take the gains of the 700 MHz lock
point instead of one lock point for each fractional word.

With these the bench took 15.4 CPU minutes at tt_27C_1v80 (of which about
4 minutes are the noise runs of the jitter estimate), 4.9 at ss_125C_1v71 and
22.1 at ff_n40C_1v89, on a machine shared with five to seven other simulations.
At ff_n40C_1v89 eight bands still reach a target and each ring8 step is the
slowest, so the aim of 8 minutes is not met there.
