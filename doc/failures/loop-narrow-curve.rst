Loop bench curve narrowed to the target
=======================================

To save CPU, the loop bench asked the model's block measurement for the band's curve around the target and V_mid
alone (``targets=(TARGET,)``, as the settling bench does) instead of the whole span of 600 to 800 MHz. At
ff_n40C_1v89 the curve run of band 4 fell from 24 control points and 129 s to 9 points and 49 s (run
loop-ff-after, commit b373dc1, ``signoff sim signoff/gonlane.toml loop --corner ff_n40C_1v89 -j 1``).

The curve's K_P points are spaced from the first point of the range, so the narrow range takes K_P at other
points. At the lock voltage K_P rose from 170.7 to 173.8 MHz/V and K_I from 213.3 to 218.6 MHz/V, and the lock
voltage fell from 0.9588 to 0.9585 V. model_agreement reads both, and its frequency deviation moved from 18.88 %
to 20.92 %, a miss of its 20 % limit where the whole curve meets it.

The loop bench measures the whole curve again (commit 30f4821). A narrower curve for the loop bench needs K_P
taken at the same points as the whole curve's, which is a change to the model's curve run.
