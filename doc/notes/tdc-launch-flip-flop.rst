TDC launcher missed ckv edges at slow
=====================================

The first netlist of the vernier on single edges launched both lines from the kit's flip-flop
(``sg13g2_dfrbp_1``), with its reset clearing the reference launcher after fref falls. At typical the
stop line started on the first rising ckv edge after fref. At slow it started two ckv periods late: the
input was stable 120 ps before the capture edge and the output rose only after the third edge (hand
deck of the whole TDC with 3.2 GHz ckv, slow, schematic). The kit cell's master-slave pair cannot pass a
new level within a 156 ps half period at the slow corner.

Fix
---

The launchers are now the counter's TSPC flip-flop, which is sized for 3.2 GHz at the slow corner, with
a pmos that pulls ``qb`` high while the reset pulse lasts. All four launchers carry it, so the reference
launcher and the ckv launchers present the same load on ``qb``. With it the stop line starts on the
first rising ckv edge after fref at typical, slow and fast (same hand decks).
