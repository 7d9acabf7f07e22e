* ring8, four ring stages with their phase, divider and matching buffers

.subckt ring8 vdda vss vint vprop b0 b1 b2 b3 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 fvco

* ring, node k lags node k-1 by 45 degrees
* the last stage feeds back crossed, which gives the one inversion the loop needs
xstage1 vdda vss r7 r3 r0 r4 vint vprop b0 b1 b2 b3 ring_stage
xstage2 vdda vss r0 r4 r1 r5 vint vprop b0 b1 b2 b3 ring_stage
xstage3 vdda vss r1 r5 r2 r6 vint vprop b0 b1 b2 b3 ring_stage
xstage4 vdda vss r2 r6 r3 r7 vint vprop b0 b1 b2 b3 ring_stage

* phase outputs
xphase0 vdda vss r0 r4 ph0 phase_buf
xphase1 vdda vss r1 r5 ph1 phase_buf
xphase2 vdda vss r2 r6 ph2 phase_buf
xphase3 vdda vss r3 r7 ph3 phase_buf
xphase4 vdda vss r4 r0 ph4 phase_buf
xphase5 vdda vss r5 r1 ph5 phase_buf
xphase6 vdda vss r6 r2 ph6 phase_buf
xphase7 vdda vss r7 r3 ph7 phase_buf

* divider output and its matching buffers
* nodes 1 to 7 carry an unused buffer so that every ring node has the same load as node 0
xdivider vdda vss r0 r4 fvco phase_buf
xmatch1 vdda vss r1 r5 match1 phase_buf
xmatch2 vdda vss r2 r6 match2 phase_buf
xmatch3 vdda vss r3 r7 match3 phase_buf
xmatch4 vdda vss r4 r0 match4 phase_buf
xmatch5 vdda vss r5 r1 match5 phase_buf
xmatch6 vdda vss r6 r2 match6 phase_buf
xmatch7 vdda vss r7 r3 match7 phase_buf

* wire estimates from the capacitance extraction of layout/ring8.tcl at 26e7e8b, drawn with the stage sizes of
* 91a7a66 (Magic, capacitance only), which the schematic simulation keeps until the drawn block is listed

* ring nodes to vss, less the coupling to the complementary node and to the node's own switch nodes
cwire_r0 r0 vss 26.45f
cwire_r1 r1 vss 26.29f
cwire_r2 r2 vss 26.38f
cwire_r3 r3 vss 26.36f
cwire_r4 r4 vss 27.54f
cwire_r5 r5 vss 27.22f
cwire_r6 r6 vss 27.49f
cwire_r7 r7 vss 27.46f

* complementary ring nodes
cwire_r0_r4 r0 r4 8.91f
cwire_r1_r5 r1 r5 8.98f
cwire_r2_r6 r2 r6 9.03f
cwire_r3_r7 r3 r7 8.85f

* band switch nodes, stage 1's figures in every stage, reached by their hierarchical names
* a ring node's coupling to its own switch nodes is listed only as a sum (26.3 fF on r0, 25.5 fF on r4),
* so it is shared among the bits in proportion to their switch nodes' totals
cwire_s1p0 xstage1.swp0 vss 5.09f
cwire_s1p0_r0 xstage1.swp0 r0 3.22f
cwire_s1p1 xstage1.swp1 vss 7.09f
cwire_s1p1_r0 xstage1.swp1 r0 4.49f
cwire_s1p2 xstage1.swp2 vss 10.83f
cwire_s1p2_r0 xstage1.swp2 r0 6.87f
cwire_s1p3 xstage1.swp3 vss 18.41f
cwire_s1p3_r0 xstage1.swp3 r0 11.67f
cwire_s1n0 xstage1.swn0 vss 5.89f
cwire_s1n0_r4 xstage1.swn0 r4 3.08f
cwire_s1n1 xstage1.swn1 vss 8.99f
cwire_s1n1_r4 xstage1.swn1 r4 4.70f
cwire_s1n2 xstage1.swn2 vss 13.05f
cwire_s1n2_r4 xstage1.swn2 r4 6.82f
cwire_s1n3 xstage1.swn3 vss 20.86f
cwire_s1n3_r4 xstage1.swn3 r4 10.90f
cwire_s2p0 xstage2.swp0 vss 5.09f
cwire_s2p0_r1 xstage2.swp0 r1 3.22f
cwire_s2p1 xstage2.swp1 vss 7.09f
cwire_s2p1_r1 xstage2.swp1 r1 4.49f
cwire_s2p2 xstage2.swp2 vss 10.83f
cwire_s2p2_r1 xstage2.swp2 r1 6.87f
cwire_s2p3 xstage2.swp3 vss 18.41f
cwire_s2p3_r1 xstage2.swp3 r1 11.67f
cwire_s2n0 xstage2.swn0 vss 5.89f
cwire_s2n0_r5 xstage2.swn0 r5 3.08f
cwire_s2n1 xstage2.swn1 vss 8.99f
cwire_s2n1_r5 xstage2.swn1 r5 4.70f
cwire_s2n2 xstage2.swn2 vss 13.05f
cwire_s2n2_r5 xstage2.swn2 r5 6.82f
cwire_s2n3 xstage2.swn3 vss 20.86f
cwire_s2n3_r5 xstage2.swn3 r5 10.90f
cwire_s3p0 xstage3.swp0 vss 5.09f
cwire_s3p0_r2 xstage3.swp0 r2 3.22f
cwire_s3p1 xstage3.swp1 vss 7.09f
cwire_s3p1_r2 xstage3.swp1 r2 4.49f
cwire_s3p2 xstage3.swp2 vss 10.83f
cwire_s3p2_r2 xstage3.swp2 r2 6.87f
cwire_s3p3 xstage3.swp3 vss 18.41f
cwire_s3p3_r2 xstage3.swp3 r2 11.67f
cwire_s3n0 xstage3.swn0 vss 5.89f
cwire_s3n0_r6 xstage3.swn0 r6 3.08f
cwire_s3n1 xstage3.swn1 vss 8.99f
cwire_s3n1_r6 xstage3.swn1 r6 4.70f
cwire_s3n2 xstage3.swn2 vss 13.05f
cwire_s3n2_r6 xstage3.swn2 r6 6.82f
cwire_s3n3 xstage3.swn3 vss 20.86f
cwire_s3n3_r6 xstage3.swn3 r6 10.90f
cwire_s4p0 xstage4.swp0 vss 5.09f
cwire_s4p0_r3 xstage4.swp0 r3 3.22f
cwire_s4p1 xstage4.swp1 vss 7.09f
cwire_s4p1_r3 xstage4.swp1 r3 4.49f
cwire_s4p2 xstage4.swp2 vss 10.83f
cwire_s4p2_r3 xstage4.swp2 r3 6.87f
cwire_s4p3 xstage4.swp3 vss 18.41f
cwire_s4p3_r3 xstage4.swp3 r3 11.67f
cwire_s4n0 xstage4.swn0 vss 5.89f
cwire_s4n0_r7 xstage4.swn0 r7 3.08f
cwire_s4n1 xstage4.swn1 vss 8.99f
cwire_s4n1_r7 xstage4.swn1 r7 4.70f
cwire_s4n2 xstage4.swn2 vss 13.05f
cwire_s4n2_r7 xstage4.swn2 r7 6.82f
cwire_s4n3 xstage4.swn3 vss 20.86f
cwire_s4n3_r7 xstage4.swn3 r7 10.90f

* phase lines to the lane samplers
cwire_ph0 ph0 vss 5.59f
cwire_ph1 ph1 vss 5.59f
cwire_ph2 ph2 vss 5.59f
cwire_ph3 ph3 vss 5.59f
cwire_ph4 ph4 vss 5.65f
cwire_ph5 ph5 vss 5.65f
cwire_ph6 ph6 vss 5.65f
cwire_ph7 ph7 vss 5.65f

* divider line and the matching stubs
cwire_fvco fvco vss 7.53f
cwire_match1 match1 vss 7.53f
cwire_match2 match2 vss 7.53f
cwire_match3 match3 vss 7.53f
cwire_match4 match4 vss 7.63f
cwire_match5 match5 vss 7.63f
cwire_match6 match6 vss 7.63f
cwire_match7 match7 vss 7.63f

.ends ring8
