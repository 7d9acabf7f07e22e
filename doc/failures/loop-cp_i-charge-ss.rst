Integral pump against the error at ss
=====================================

With each pump judged on its own, lock_sign reads 1 at ss_125C_1v71 (run loop-ss-ten-cycles, commit 052fa9e,
``signoff sim signoff/gonlane.toml loop --corner ss_125C_1v71 -j 1``). The divider starts 300.6 ps late, cp_p
delivers +63.5 fC over the ten cycles and the oscillator speeds up by 758 ppm, but cp_i delivers -0.90 fC.

The modulator moves the raw detector error between -930 ps and +1407 ps from cycle to cycle, so cp_i sees UP
and DN pulses in turn. Its charge a cycle, over 5 ns either side of each reference edge, grows by about 1.2 fC
for each nanosecond of UP (+1.32 fC at +1102 ps, +2.12 fC at +1407 ps) and by about 3.3 fC for each nanosecond
of DN (-3.08 fC at -930 ps, -2.63 fC at -781 ps), and it is already -0.16 fC at +291 ps. UP and DN therefore
do not deliver the same charge for the same pulse width at ss, and over ten cycles the DN side wins. A linear
2.4 uA pump on the same errors would give +8.9 fC.

The cause lies in cp_i's circuit at ss and is not traced in this bench. The fix belongs to cp_i (the Charge
pumps document, sections on cp_i), and lock_sign stays a listed miss at ss until it lands. The sum of the two
pumps' charges, which the bench judged before, hid this.
