Model noise runs under KLU
==========================

What failed
-----------

After commit 8391890 put the KLU solver into every deck's options, the model
bench stopped at tt_27C_1v80 in its first noise run (``signoff sim
signoff/gonlane.toml model --corner tt_27C_1v80 -j 1`` on that commit,
schematic). ngspice answered each
.noise analysis of model_pump_noise with "Noise simulation is not (yet)
supported with 'option KLU'", so the jitter and figure-of-merit rows were not
measured, and the rows that the bench had already computed were not printed
either. The other corners run no noise analysis and were not affected. The
fault circuit_model_cpi_source_length, which reruns this bench at
tt_27C_1v80, would have met a crash in place of a moved row.

Cause
-----

The sign-off header sets ``.option seed=1 method=trap klu`` from the
configuration's [spice] options, and the model's noise decks include it. KLU
serves transients and operating points but not .noise in ngspice 45.

Fix
---

The three noise decks (pump noise, filter noise and the ring's noise at its
bias points) add ``.options sparse`` after the header, which puts them back on
the default solver that they used before commit 8391890. Their transients and
the impulse-sensitivity run keep KLU. tests/test_model_noise.py checks that
each noise deck turns KLU off before its first noise analysis.
