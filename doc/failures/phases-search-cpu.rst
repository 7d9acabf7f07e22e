Phases bench searches in CI
===========================

What failed
-----------

In the CI run of commit 1e48ad9 the phases bench took 12.4 minutes of ngspice
analysis for its 20 samples (about 5.5 alone), and CI as a whole went over its
CPU budget. The deck also chose its band by a search of its own, a second band
walk beside the logic's.

Cause
-----

Every sample started its band search at band 15, though every one ended in
band 12 or 13, so two or three band probes and a vint secant from vdda/2 came
before the measuring run. A probe ran for 2.5 times a bound on its period
(5.2 ns for band 15, where 3.3 ns holds the edges it reads), and every probe
carried the divider, which takes two thirds of a probe's analysis time. The
measuring run held two settling cycles and ran 1.3 periods past its last
measured edge.

Fix
---

The bench became a Python command bench. The band comes from the logic's
search (model/bandwalk.py) over held frequencies, and one run takes those of
the four bands that the nominal run's search tried, with the divider's input
estimate in place of the divider. The vint search starts from the chosen
band's held point with the nominal run's gain. Each probe stops soon after the
edge it reads, and the measuring run holds one settling cycle and stops an
eighth of a period after its last measured edge. On the same 20 samples and
machine the analysis time fell from 14.63 to 8.62 minutes, and the worst error
of every sample moved by at most 0.03 ps (the Phase spacing bench document,
section Run time).
