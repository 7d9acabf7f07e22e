Operating point of the phases bench printed under plot names
============================================================

What failed
-----------

In the first 20-sample run of the phases bench (``signoff sim
signoff/gonlane.toml phases --corner tt_27C_1v80 --samples 20``, schematic),
tools/phases_spread.py stopped at sample 1 with "measure missing from log:
frequency_mhz band vint_v". The logs held ``tran8.frequency_mhz``,
``const.band`` and ``tran8.vint_v`` instead.

Cause
-----

One ``print`` named three vectors from two plots. The search keeps its state in
the const plot, while the figures computed after the measuring run live in that
run's transient plot, and ngspice then prefixes every name with its plot.
signoff reads such names, but tools/spice.measures does not.

Fix
---

The deck now prints the spacing figures, which all live in the last transient
plot, with one ``print`` and echoes frequency_mhz, band and vint_v as
"name = number" lines.
