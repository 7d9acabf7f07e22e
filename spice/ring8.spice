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

* wire estimates, ring nodes
cwire_r0 r0 vss 5f
cwire_r1 r1 vss 5f
cwire_r2 r2 vss 5f
cwire_r3 r3 vss 5f
cwire_r4 r4 vss 5f
cwire_r5 r5 vss 5f
cwire_r6 r6 vss 5f
cwire_r7 r7 vss 5f

* wire estimates, divider line and the matching stubs
cwire_fvco fvco vss 5f
cwire_match1 match1 vss 5f
cwire_match2 match2 vss 5f
cwire_match3 match3 vss 5f
cwire_match4 match4 vss 5f
cwire_match5 match5 vss 5f
cwire_match6 match6 vss 5f
cwire_match7 match7 vss 5f

.ends ring8
