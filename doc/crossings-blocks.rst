Block benches at crossed corners
================================

The three sign-off corners tie the process to its temperature, supply and
passives (ss hot at 1.71 V with high resistors and capacitors, ff cold at 1.89 V
with low ones). The divider, bias and filter benches were also run once at four
crossed corners, outside CI, to find what the tied corners hide. The runs used a
scratch signoff configuration in build/ that includes signoff/gonlane.toml and
adds these corners, with ``signoff sim CONFIG BENCH --corner NAME`` on the
schematics of commit 7843185 (divider and bias) and 0ecf7c5 (filter).

.. list-table:: Crossed corners
   :header-rows: 1

   * - Name
     - Process
     - Temperature
     - Supply
     - res, cap
   * - ss_n40C_1v71
     - ss
     - -40 C
     - 1.71 V
     - high
   * - ff_125C_1v71
     - ff
     - 125 C
     - 1.71 V
     - low
   * - ss_125C_1v71_rclow
     - ss
     - 125 C
     - 1.71 V
     - low
   * - ff_n40C_1v89_rchigh
     - ff
     - -40 C
     - 1.89 V
     - high

Results
-------

The lpf rows are from the filter with the preset switches that its document
gives, run with
``signoff sim CONFIG lpf --corner NAME -j 1 --out build/signoff/lpfcold-NAME``.
The leakage column is the largest current on vint from a DC sweep of vint from
0.2 to 1.6 V with every preset low, in plain ngspice on the netlists and corner
models of the same runs.

.. list-table:: lpf bench (limit of preset_settle 1 %)
   :header-rows: 1

   * - Corner
     - preset_error_pct
     - worst slot
     - release_step_mv
     - drift_mv_per_us
     - leakage (nA)
   * - ss_n40C_1v71
     - 0.46
     - hi from vss (mid from vdda 0.44)
     - 0.90
     - 0.00
     - 0.006
   * - ff_125C_1v71
     - 0.37
     - lo from vdda
     - 1.06
     - -0.04
     - 0.22
   * - ss_125C_1v71_rclow
     - 0.40
     - lo from vdda
     - 1.69
     - -0.03
     - 0.22
   * - ff_n40C_1v89_rchigh
     - 0.15
     - lo from vdda
     - 0.25
     - 0.00
     - 0.015

.. list-table:: bias bench (limit of bias_start 2 us)
   :header-rows: 1

   * - Corner
     - start_us
     - iref_ua
   * - ss_n40C_1v71
     - 1.00
     - 6.70
   * - ff_125C_1v71
     - 0.85
     - 16.19
   * - ss_125C_1v71_rclow
     - 0.88
     - 17.42
   * - ff_n40C_1v89_rchigh
     - 0.86
     - 6.52

.. list-table:: mmd bench (limits of divider_ratios and divider_top 0)
   :header-rows: 1

   * - Corner
     - wrong_ratios
     - power_uw
     - ring_top_mhz
     - fin_top_mhz
     - wrong_ratios_top
     - CPU minutes
   * - ss_n40C_1v71
     - 0
     - 260.6
     - 773.4
     - 850.7
     - 0
     - 7.4
   * - ff_125C_1v71
     - 0
     - 284.7
     - 1768.6
     - 1945.5
     - 0
     - 7.7
   * - ss_125C_1v71_rclow
     - 0
     - 276.3
     - 1044.1
     - 1148.5
     - 0
     - 7.5
   * - ff_n40C_1v89_rchigh
     - 0
     - 319.5
     - 1965.1
     - 2161.6
     - 0
     - 8.6

fout_glitches, ring_top_wrong_cycles and fout_glitches_top were 0 at every
crossed corner. The lpf and bias benches took under 5 s and 3 s of CPU time at
each.

Findings
--------

The first run of the lpf bench missed its limit at ss_n40C_1v71 by 17.7 %. At
the middle tap both devices of each transmission gate had about 0.86 V of gate
drive, and with the body effect at -40 C in the slow corner neither threshold was
below it, so C_I stopped near 1.0 V from either side, on the way down to V_mid and
on the way up to the 0.7 vdda preset. Low-threshold gates removed the stall but
leaked about 1 uA into C_I at ff_125C_1v71. Dividers switched at the rails, with
C_I on their taps, moved vint by 3 to 17 mV at release and the presets by up to
3 % of their share. The filter now puts the PMOS of the middle and high gates in
wells tied to their own taps and doubles the middle gate, which settles every
preset within 0.46 % at every crossed corner with under 0.25 nA of leakage and
under 2 mV of release step. The filter document gives the switches.

The bias current follows the resistor corner more than the process. The sign-off
corners pair high resistors with the slow process and low with the fast, which
hides it (10.1 to 10.5 uA). Crossed, the reference ranges from 6.5 uA with high
resistors to 17.4 uA with low ones, and the pump currents scale with it.
bias_start holds with margin at every crossed corner.

The ring's top at ss_n40C_1v71, band 15 with both controls on vdda, is 773 MHz,
below the 800 MHz that the ring must reach. The divider counts every ratio at
every crossed corner, at 1.2 GHz and at 1.1 times the ring's top.
