* ring8, four ring stages with their phase, divider and matching buffers

.subckt ring8 vdda vss vint vprop b0 b1 b2 b3 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 fvco

* ring, node k lags node k-1 by 45 degrees
* the last stage feeds back crossed, which gives the one inversion the loop needs
xstage1 vdda vss r7 r3 r0 r4 vint vprop b0 b1 b2 b3 ring_stage
xstage2 vdda vss r0 r4 r1 r5 vint vprop b0 b1 b2 b3 ring_stage
xstage3 vdda vss r1 r5 r2 r6 vint vprop b0 b1 b2 b3 ring_stage
xstage4 vdda vss r2 r6 r3 r7 vint vprop b0 b1 b2 b3 ring_stage

* phase outputs
xphase0 vdda vss r0 ph0 phase_buf
xphase1 vdda vss r1 ph1 phase_buf
xphase2 vdda vss r2 ph2 phase_buf
xphase3 vdda vss r3 ph3 phase_buf
xphase4 vdda vss r4 ph4 phase_buf
xphase5 vdda vss r5 ph5 phase_buf
xphase6 vdda vss r6 ph6 phase_buf
xphase7 vdda vss r7 ph7 phase_buf

* divider output and its matching buffers
* nodes 1 to 7 carry an unused buffer so that every ring node has the same load as node 0
xdivider vdda vss r0 fvco phase_buf
xmatch1 vdda vss r1 match1 phase_buf
xmatch2 vdda vss r2 match2 phase_buf
xmatch3 vdda vss r3 match3 phase_buf
xmatch4 vdda vss r4 match4 phase_buf
xmatch5 vdda vss r5 match5 phase_buf
xmatch6 vdda vss r6 match6 phase_buf
xmatch7 vdda vss r7 match7 phase_buf

* wire estimates from the capacitance extraction of layout/ring8.tcl at 19303ce, drawn with the stage sizes of
* 2b92a1f (Magic, capacitance only), which the schematic simulation keeps until the drawn block is listed

* ring nodes, the coupling of each complementary pair drawn between them
cwire_r0 r0 vss 45.09f
cwire_r1 r1 vss 44.73f
cwire_r2 r2 vss 44.94f
cwire_r3 r3 vss 44.96f
cwire_r4 r4 vss 45.92f
cwire_r5 r5 vss 45.65f
cwire_r6 r6 vss 45.78f
cwire_r7 r7 vss 46.01f
cwire_r0_r4 r0 r4 9.91f
cwire_r1_r5 r1 r5 10.13f
cwire_r2_r6 r2 r6 10.19f
cwire_r3_r7 r3 r7 9.82f

* band switch nodes, stage 1's figures in every stage, reached by their hierarchical names
cwire_s1p0 xstage1.swp0 vss 7.05f
cwire_s1n0 xstage1.swn0 vss 8.47f
cwire_s1p1 xstage1.swp1 vss 8.93f
cwire_s1n1 xstage1.swn1 vss 10.57f
cwire_s1p2 xstage1.swp2 vss 13.01f
cwire_s1n2 xstage1.swn2 vss 14.25f
cwire_s1p3 xstage1.swp3 vss 23.46f
cwire_s1n3 xstage1.swn3 vss 21.25f
cwire_s2p0 xstage2.swp0 vss 7.05f
cwire_s2n0 xstage2.swn0 vss 8.47f
cwire_s2p1 xstage2.swp1 vss 8.93f
cwire_s2n1 xstage2.swn1 vss 10.57f
cwire_s2p2 xstage2.swp2 vss 13.01f
cwire_s2n2 xstage2.swn2 vss 14.25f
cwire_s2p3 xstage2.swp3 vss 23.46f
cwire_s2n3 xstage2.swn3 vss 21.25f
cwire_s3p0 xstage3.swp0 vss 7.05f
cwire_s3n0 xstage3.swn0 vss 8.47f
cwire_s3p1 xstage3.swp1 vss 8.93f
cwire_s3n1 xstage3.swn1 vss 10.57f
cwire_s3p2 xstage3.swp2 vss 13.01f
cwire_s3n2 xstage3.swn2 vss 14.25f
cwire_s3p3 xstage3.swp3 vss 23.46f
cwire_s3n3 xstage3.swn3 vss 21.25f
cwire_s4p0 xstage4.swp0 vss 7.05f
cwire_s4n0 xstage4.swn0 vss 8.47f
cwire_s4p1 xstage4.swp1 vss 8.93f
cwire_s4n1 xstage4.swn1 vss 10.57f
cwire_s4p2 xstage4.swp2 vss 13.01f
cwire_s4n2 xstage4.swn2 vss 14.25f
cwire_s4p3 xstage4.swp3 vss 23.46f
cwire_s4n3 xstage4.swn3 vss 21.25f

* phase lines to the lane samplers
cwire_ph0 ph0 vss 5.38f
cwire_ph1 ph1 vss 5.38f
cwire_ph2 ph2 vss 5.38f
cwire_ph3 ph3 vss 5.38f
cwire_ph4 ph4 vss 5.35f
cwire_ph5 ph5 vss 5.35f
cwire_ph6 ph6 vss 5.35f
cwire_ph7 ph7 vss 5.35f

* divider line and the matching stubs
cwire_fvco fvco vss 5.69f
cwire_match1 match1 vss 5.69f
cwire_match2 match2 vss 5.69f
cwire_match3 match3 vss 5.69f
cwire_match4 match4 vss 5.46f
cwire_match5 match5 vss 5.46f
cwire_match6 match6 vss 5.46f
cwire_match7 match7 vss 5.46f

.ends ring8
