Floating bottom plates of the band capacitors
=============================================

What failed
-----------

The free-running ring drifted at fixed controls. In band 11 at tt_27C_1v80 it
ran at 696.14 MHz after 20 ns, 696.79 MHz at 0.3 us, 697.15 MHz at 1 us and
697.45 MHz at 2.85 us, still rising. The loop tracked the ramp, and the ring
bench's short windows read about 0.2 % low.

Cause
-----

A switched-out capacitor's bottom plate had no DC path. It followed the ring
node through its capacitor and charged through the junction of its own switch,
which the swing forward-biased on every cycle, so its level crept from about
0.13 V to 0.25 V over microseconds and the off-state capacitance changed with it.

Fix
---

A minimum PMOS now shorts each capacitor while its bit is high, so a
switched-out capacitor has both plates on its ring node and its bottom plate
is never left floating. The bottom plate then swings with the ring node (0.41
to 1.68 V in band 15 at tt), which keeps the NMOS switch's junction reverse
biased and within the 1.8 V rating. The PMOS adds its own junction and gate
capacitance to the ring node, so the NMOS switches were halved (bit 0 to the
kit's 0.42 um), and the plates were resized to 1.555, 2.21, 3.127 and 4.43 um
to keep the steps binary.

Four other paths were tried in sizing decks (band 15 at vdda/2,
tt_27C_1v80, where the floating design ran at 1080 MHz) and dropped:

* A pull-up to vdda through 100 kohm put the plate at 1.26 to 2.47 V, so the
  off switch would have seen 2.47 V from drain to gate on every cycle.
* A long-channel PMOS (W = 0.42 um, L = 20 um) as the resistor loads the plate
  with half its gate capacitance. Band 15 fell to 612 MHz.
* res_xhigh_po resistors to a quiet 0.6 vdda level behaved well (1128 MHz),
  but their voltage-dependent model made the ring transient 2.6 times slower,
  a cost that every bench running the ring would pay.
* res_high_po resistors of about 60 kohm to the same level are cheap to
  simulate, but that is not far above the reactance of the two small
  capacitors below 700 MHz, so those bits stayed partly switched in. Their
  weight then grew with frequency, and at ss_125C_1v71 bands 14 and 15 no
  longer overlapped (784 against 789 MHz).

With the short, a 0.1 us ring transient costs 18 % more CPU time than the
floating design. The ring bench's drift case now holds the typical ring for
2 us, and its figure is the project row ring_drift.
