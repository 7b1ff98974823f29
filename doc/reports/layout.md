# DDA layout

The DDA cell is drawn in two columns, the NMOS current sources and the bias on the left and the signal path on the right (README, section Layout). The blocks of the layout of commit 14283eb are placed as below. The tails stand beside the quad at the bottom, and the sink rows that fit below the top of the quad's ring stand above the tails. The upper parts start above the channel where the shared nets cross, and the cascode row and the bias PMOS are placed, in that order, on whichever upper part is shorter at that point.

| block | column | devices | drawn as |
|---|---|---|---|
| tails | left, bottom | m5, m6 | rows of two two-finger units of each device (five rows for 20 fingers each) in the orders m5 m6 m6 m5 and m6 m5 m5 m6, a dummy finger at each row end |
| sink | left | m10 | rows as wide as the widest of the tails, bias and cascode rows (six rows for its 73 fingers), over substrate taps |
| bias row | left, upper | m13 with m11 | one active area over a substrate tap |
| cascode row | shorter upper part | m12, m16 | two active areas over a substrate tap, tracks in the order out, vss, nc, ibias, vcas |
| bias PMOS | shorter upper part | m14 with m15 | one active area over a well tap, in its own N-well |
| input quad | right, bottom | m1 to m4 | four rows of two-finger units between two dummy rows, in a P+ ring tied to vss |
| zero resistor | right, upper | rz | rppd, with the landing of the top plate's strap beside it |
| mirror | right, upper | m7, m8 | two rows, m7 m8 over m8 m7, with two dummy fingers at each row end, in an N+ ring tied to vdd |
| output row | right, upper | m9 | one active area with two dummy fingers at each end, tracks in the order out, vdd, da |
| compensation | over the upper sink rows, against the right edge of the left column | cc | cmim, whose bottom plate (out) reaches the left out spine on a Metal5 tab at a height that no track of the column takes, with a TopMetal1 strap from the top plate (z) to the landing beside rz |

The mirror and the output row share one N-well and are centred in it. Rows 1 and 4 of the quad hold m1 and m2, and rows 2 and 3 hold m3 and m4. Row 4 is row 1 reversed and row 3 is row 2 reversed, so the four devices share one centroid. In each quad row the tracks run, from the bottom, the gate of the device whose drain is db, the gate of the device on da, da, the source and db, so that no input gate runs beside db. A dummy finger has its gate, source and drain on the source net of its row, so LVS drops it.

The report DDA attempts gives the area and the sign-off figures of the earlier floorplans of the same record.

## Rules that signoff does not check

The LU.b script takes N+ active as Activ outside pSD and nSD.block, and a tie as Activ under pSD, both outside NWell and PWell.block, as the kit's deck derives them. It grows the ties until they cover every point of the N+ area, with a 1024-sided polygon at each convex corner of a tie, and bisects the growth down to 0.2 nm, so it gives the largest distance from any point of N+ to its nearest tie. The kit's deck only flags an N+ shape that no tie grown in 0.5 um steps reaches. N+ without any tie fails.

The wide part of a metal line is what survives sizing down by half the width and up again, as in the kit's deck. Spaces are measured only from its drawn edges. On Metal1, whose rule in the specification names no run, they are Euclidean, so a corner counts. A space exactly at its limit passes.

The antenna script runs the kit's runner, reads the report database that it writes, and requires all 31 antenna rules of the deck to be in the report, so that a run that skipped the deck is not taken as clean. It lists each violated rule with its count, the first place and the area ratio there.

The tests draw small layouts with `tests/cases/lu_b_layouts.py`, `tests/cases/wide_space_layouts.py` and `tests/cases/antenna_layouts.py`. They hold a case just inside and just outside each limit (19.99 um and 20.01 um to a tie, 0.219 um and 0.221 um on Metal1, runs of 0.99 um and 1.01 um), the wide line or the far tie on either side, and the layouts below.

| layout | figure worked out from the drawn coordinates |
|---|---|
| an L-shaped N+ area and a tie at (-1, -1) | its corner (14, 4) lies sqrt(250) = 15.811 um from the tie |
| a 0.6 um Metal2 line | a space of 0.270 um beside it |
| a gate of 0.1 um2 with a Metal1 strap of 0.3 um2 and a 0.5 um Metal2 line | antenna ratio 199.5 at 39.3 um of line (passes) and 200.5 at 39.5 um (flagged, against the kit's limit of 200) |
