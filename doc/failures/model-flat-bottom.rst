Tuning curve that does not rise at a band's bottom
==================================================

What failed
-----------

The first model bench with measured tuning curves (signoff sim model,
tt_27C_1v80, schematic) stopped at band 10 with "frequency does not rise with
vint". The curve at 0.45 V read 597.857 MHz, below the 597.966 MHz that the band
walk had read at 0.40 V.

Cause
-----

Two things met in the flat bottom of the band, where K_I is under 10 MHz/V and
50 mV moves the ring by about 0.4 MHz. The curve reused the walk's end points,
which come from another transient, and the first point of every transient reads
the ring before it has settled. In a 41-point run of band 11 the first point
read about 0.5 MHz below the trend of its neighbours. A free-running ring also
drifts upwards for microseconds at fixed controls (review row L3), so points
taken at different times in different runs do not agree to 0.1 MHz.

Fix
---

Each curve is now measured in one transient of its own, and the calibration's
swing points go first, where the settling matters least. A point that reads no
more than 0.02 % below the last kept point is dropped as scatter in the flat
bottom, and a larger fall still stops the bench.

A later run at ff_n40C_1v89 (signoff sim model, schematic) stopped at band 7 with
"tuning curve is short or ragged". Band 7 reaches 800 MHz only in its flat
bottom, so its curve held three points from 0.40 to 0.50 V, and one of them was
dropped as scatter. No curve is now narrower than 0.3 V (seven points on the
50 mV grid).
