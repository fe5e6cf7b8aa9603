Core: base bias resistor against the transconductor's pSD ring
==============================================================

In the first drawing the rppd base resistor stood 0.05 um from the pSD ring of its npn13G2
(pSD.b, EXTB.c). It was moved 1.4 um outwards, beside the coupling cap's bottom plate.
