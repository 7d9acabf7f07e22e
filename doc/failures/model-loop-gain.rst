Loop off its design point at every corner
=========================================

What failed
-----------

The model bench (signoff sim model, schematics) misses rows at every corner.
The blocks changed between runs, so each line below names its run.

=================  ======  ======  ======  =========  ===========
run                bw min  bw max  margin  frac spur  jitter est.
=================  ======  ======  ======  =========  ===========
tt_27C_1v80, 1st   0.92    1.08    41.2    -31.7      21.4
tt_27C_1v80, 3rd   1.31    1.57    54.1    -31.3      24.7
ss_125C_1v71       1.93    2.34    44.3    -40.7
ff_n40C_1v89       0.91    1.12    49.2    -19.0
=================  ======  ======  ======  =========  ===========

Bandwidths are in MHz, margins in degrees, spurs in dBc and jitter in ps. The
rows ask for 0.7 to 1.6 MHz, 50 degrees, -40 dBc and 15 ps.

Cause
-----

The ring gains at the lock points are far from the 100 MHz/V of the plan
(section Loop), and the preset I_P code 5 cannot correct them because no gain
calibration acts in the model. In the first tt run K_I was 175 to 332 MHz/V,
which put w_z near w_c rather than w_c/5. At ss K_P is 159 to 245 MHz/V and
R_P is 7.9 kohm, which raises the crossover to 1.36 MHz.

The proportional pump is unbalanced at code 5 with vpf held at vdd/2. It
delivers 30.4 uA on UP and 40.9 uA on DN at tt, and 7.9 uA on UP and 41.5 uA
on DN at ff (42.0 and 42.6 uA at ss). In fractional mode the detector crosses
zero between unequal gains, which folds the modulator's shaped noise into the
loop band and raises the fractional spurs. The modulator share of the tt
jitter estimate is 21.7 ps with this pump, against 1.4 to 2.3 ps with matched
currents at the design point (fractional words 1, 37 and 64).

Fix
---

The model now runs every loop at the I_P code that the sequencer's gain
calibration chooses for that band and target, including the codes that the
monitor's count quantisation allows, and takes K_I and K_P from a measured curve
at the lock point. The proportional pump has since been matched at every corner.
With these, the bandwidth and margin rows are met at tt_27C_1v80 and
ss_125C_1v71 (see the model document for the runs). At ff_n40C_1v89 the narrowest
loop reads 0.671 MHz at the top of an alternate band, because K_P falls from
about 250 to 110 MHz/V along vint and the calibration sets the code from the
secant of its swing at V_mid. A control range in which K_P stays within a factor
of 1.5, or a calibration swing closer to the lock point, would remove it.
