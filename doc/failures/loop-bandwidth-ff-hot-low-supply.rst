Loop bandwidth at fast, hot and low supply
==========================================

What failed
-----------

At fast transistors, 125 C and 1.71 V with the ff corner's passives, the model bench
read 1.878 MHz of closed-loop bandwidth in band 8 at 700 MHz at code 3 and 47.14
degrees of margin in band 5 at 600 MHz at code 2, against 1.6 MHz and 50 degrees
(rows bandwidth_high_ff_hot_1v71 and phase_margin_ff_hot_1v71, ``signoff sim
signoff/gonlane.toml model --corner ff_n40C_1v89 --at temp=125 --at vdd=1.71 -j 1``,
commit b59d98b). The sign-off corners tie ff to -40 C, where the same bench met both
rows.

Cause
-----

The bias current follows the resistor corner and temperature. It runs at 10.1 to
10.5 uA at the sign-off corners but at 16.2 uA at this crossing, so cp_i gave
3.05 uA into a C_I of 8.95 pF, and I_I / C_I was 1.8 times its value at tt. The gain
calibration sets K_P I_P R_P but not the integral path, so at a calibrated crossover
the loop's zero rose with I_I / C_I. By the loop formula on that run
(``python3 tools/design_point.py`` on its folder), band 5 at 600 MHz kept 0.7 to
1.6 MHz with 50 degrees only for I_P between 2.30 and 2.65 times the unit: code 2
gave 47.1 degrees and code 3 gave 1.748 MHz. Bands 8 and 10 allowed 2.05 to 2.40 and
2.10 to 2.45. No GAIN_TARGET gave every lock point an allowed code.

The calibration reads K_P as the secant of its full swing at V_mid, which at this
crossing is 0.68 to 0.74 of the slope there. At ss_125C_1v71, where the rows hold,
it is 0.73. A reading at the slope would choose code 2 in band 5 and leave its
margin at 47.1 degrees, so the reading alone could not mend the rows.

Fix
---

cp_i's source and mirror copy are L = 10.5 instead of 8 at the same widths, so cp_i
gives 1.46 uA at tt, and GAIN_TARGET is 330 instead of 363, a crossover of
0.509 MHz at the design point. On commit 6777bea every lock point at the three
corners and at the crossing allows GAIN_TARGET from 303 to 356. The model bench at
the crossing reads 1.020 to 1.302 MHz and 51.89 degrees at code 2, and at the three
corners 0.770 to 1.454 MHz and at least 54.41 degrees. cp_i's worst mismatch over
ten samples at tt is 3.79 %, against 3.51 % before.

This was the first recorded attempt. A loop formula on the block figures of the
failing run, with I_I scaled, showed before the circuit change that 0.75 to 0.8 of
the current widened the windows at the crossing to a ratio of 1.7 to 2.1 in I_P, as
at the sign-off corners.
