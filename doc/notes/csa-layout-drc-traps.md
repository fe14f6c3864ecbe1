# CSA layout: kit generator output that the maximal deck refuses

Three things that the kit's Magic generators draw failed the kit's KLayout decks on the first
cut of the CSA, and each is now drawn otherwise by layout/hacro_csa.tcl.

A MOS with its gate contacted at one end only (topc or botc off) fails pSD.i1 (PMOS) or pSD.j1
(NMOS) at the bare end of every finger, 316 and 107 violations on the first cut. Every transistor
now has gate contacts at both ends, and only the channel side is wired.

The substrate guard ring from sg13g2::hvsubconn_guard_draw is 0.3 um of diffusion, and its thick
gate oxide comes out 0.84 um wide, under the 0.86 um of TGO.f. The ring is drawn twice, the second
0.05 um further out, which widens it to 0.35 um.

A via drawn as a Magic contact of minimum size carries its metals only 0.005 um beyond the cut,
which breaks V1.c (0.01 um) and the 0.05 um end caps of V1.c1, M2.c1 and their like. Each via in
the script now has its own pads. A via painted over one of a generator's vias from another cell
gives two overlapping cut arrays and V1.b violations, so the script leaves the generators' strip
vias alone and adds a Via1 only on strips narrower than 0.58 um, where the generator draws none.
