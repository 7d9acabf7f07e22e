Loop filter fit found no stable pole pair
=========================================

What failed
-----------

With the class-AB reference buffer of commit cbe0b48, the model bench (signoff sim
model, ss_125C_1v71, schematic) stopped in the filter fit, because the two roots of
the fitted admittance were 4.06e8 and -1.13e7 rad/s, one of them in the right half
plane.

Cause
-----

The new buffer's output impedance cancels the second pole. The transimpedance
vprop / i(vpf) is within 0.3 degrees of a single pole at 1.87 MHz up to 1 MHz
(-28.0 degrees at 1 MHz, against -31.6 degrees with the earlier buffer), and above
2 MHz it lags less than a single pole, as a zero would make it. The free fit of
g + a s + b s^2 then needs a small negative b, which is a pole in the right half
plane. A real, stable pair fitted up to 3 MHz still misses the data by 5.1 % at
3 MHz at tt_27C_1v80.

Fix
---

The fit now searches the real, stable pole pair nearest the data: for each second
pole from the top of the fit to a thousand times above it, R_P and the first pole
come from least squares, and the pair with the least error is kept. The fit ends at
2 MHz instead of 3 MHz, which still covers the bandwidth limit of 1.6 MHz. On the
buffer of commit cbe0b48 the second pole ends at about 1.9 GHz, and the pair misses the data by at most
1.8 % below 2 MHz (tt_27C_1v80) and by 0.2 degrees at 1 MHz. On the runs of the
earlier buffer (CI run of commit 196d988) the first pole moves by up to 2.6 % against
the fit up to 3 MHz.
The buffer of commit 68b79c8 has a second pole again, which the fit places at
34.6 MHz at ss_125C_1v71 with a 1.1 % misfit.
