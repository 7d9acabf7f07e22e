Unequal wire on the two outputs of a stage
==========================================

What failed
-----------

The first extracted layout gave the outp nodes (r0 to r3) 45.2 to 45.5 fF of
wire and the outn nodes (r4 to r7) 47.5 to 47.7 fF (signoff extract, layout
of commit 66b8f37), about 5 % more on every complementary node. The four
nodes of each kind agreed within 0.3 fF.

Cause
-----

The outp and outn tracks lay in the gate channel with the enable tracks
between them. Each stub already ran to the farther of the two, but the outn
track had a neighbour 0.37 um away on both sides and the outp track, the one
nearest the row, had one only on its channel side. Moving only the enables
out of the channel left the outn track with the b3 track beside it and the
outp track with nothing, and the gap stayed at 1.4 fF.

Fix
---

The switch enables moved to the outer channel, where the switches' gates
now contact, and vdda moved to the track nearest the row. Each ring node
track now has an empty track and then a static one on each side (b3 and outp
beside outn, outn and vdda beside outp), so all eight nodes read 40.99 to
41.34 fF (layout of commit eb19990). Two other orders were extracted and
dropped: outn four tracks from outp without the common stub depth gave the
outn nodes 49.5 fF against 35.8 fF, and a b3 shield between the two tracks
cut their coupling from 11.0 to 7.5 fF but raised each node to 44.2 fF.
