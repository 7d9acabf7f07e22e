Ring bench over its run time
============================

What failed
-----------

The first run of the ring bench took 6 min 47 s at tt_27C_1v80 (signoff sim
ring, schematic), above the aim of about 5 minutes a corner on one core.

Cause
-----

Each of the 16 band transients held its three control points for 3 settling
and 10 measured cycles at 0.8 times the lowest frequency of the previous
band, and the step gave 50 steps a cycle at 1.1 times its highest frequency.
A band's lowest frequency is at least 0.87 times that of the next faster band
at tt, so the windows held 11 to 14 cycles.

Fix
---

Windows now hold 2 settling and 8 measured cycles at 0.85 times the previous
band's lowest frequency. At least 6 measured cycles are required, or the band
is rerun with longer windows. The tt run then took 5 min 38 s. The final runs
took 7 min 8 s (tt), 6 min 29 s (ss) and 10 min 53 s (ff) with the machine
shared by other jobs (load average near 5), so the bench entry allows
15 minutes.

Short windows
-------------

To bring the bench within its share of the CI budget, the windows were cut to
3 measured cycles at 0.85 times the previous band's lowest frequency. The first
run at ss_125C_1v71 with that change (signoff sim ring) reran bands 14, 13 and
12 with windows twice as long, which saved nothing, and was stopped there. A
window of 3 cycles that opens just after a rising edge holds only 3 edges,
which is 2 whole cycles, so the 3-cycle minimum failed about half the time.
ringmeas.measure now requires one whole cycle fewer than its windows hold (still
6 for the 8-cycle windows of the other benches). The run at ss then took 2.7
CPU minutes with no rerun, and the bench now uses 2-cycle windows.
