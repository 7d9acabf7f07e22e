Ring bottom at fast and hot
===========================

What failed
-----------

At ff, 125 C, 1.89 V with the ff corner's passives, band 0 stopped at
675.2 MHz with vint at 0.4 V (row range_low_ff_hot, ``signoff sim
signoff/gonlane.toml ring --corner ff_n40C_1v89 --at temp=125 -j 1``, commit
2d1c5bd), so 600 to about 675 MHz could not be reached there. The same bench
gives 559.7 MHz at ff_n40C_1v89. The sign-off corners tie ff to -40 C, and the
crossed-corner runs had taken fast and hot only at 1.71 V.

Cause
-----

At fixed controls the ring ran faster hot than cold, by 21 % at the bottom of
band 0 on fast transistors and 41 % on slow ones. The stage's low level sits
one PMOS diode voltage below vdda, so the swing falls with the PMOS threshold as
the die warms, while the tail current changes little. With the cross-coupled
pair at half the diode's width the load kept that dependence, and the ring's
spread from ff at 125 C to ss at -40 C (675 MHz at the bottom of band 0 against
691 MHz at the top of band 15) was wider than the band bank and vint reach.

Fix
---

The cross-coupled pair is now 7/8 of the diode (diode 4 um, pair 3.5 um, where
they were 5 um and 2.5 um). The load's differential conductance is the diode's
less the pair's, so the swing depends more on the tail current and less on the
threshold. Band 0 now reaches 543.4 MHz at ff, 125 C, 1.89 V, and band 15
reaches 797.5 MHz at ss, -40 C, 1.71 V, where it reached 690.9 MHz. The tail is
unchanged, and at tt the band plan moves by under 1 %.

Other changes were tried first, in runs of the quick case whose circuits are
not in the repository (band 0 at ff, 125 C, 1.89 V, then band 15 at ss, -40 C,
1.71 V):

- fixed tail device M7 at 2.3 um: 608.2 and 657.1 MHz;
- the same with the vint device at 4.1 um and band capacitors of 15 % more
  area: 555.6 and 681.2 MHz, with steps 15 % larger at the top of the bank;
- band capacitors of 25 % more area alone: 583.6 and 690.1 MHz;
- a low-threshold vint device: 676.0 and 704.4 MHz;
- pair at 3/5, 7/10, 3/4 and 4/5 of the diode: 632.5 and 734.9, 606.8 and
  772.0, 555.7 and 761.5, 591.8 and 802.0 MHz.

At 0.3 of the diode the ring did not run at ff, 125 C, 1.89 V.
