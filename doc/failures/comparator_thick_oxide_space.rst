Comparator: thick-oxide space
=============================

Failing case
   The kit's DRC deck (2026-12-25) reported TGO.e between the tail and its switch, and between the
   two pmos of the level shifter.

Cause
   Each sg13_hv PCell draws its own ThickGateOx, and the gaps of 0.76 um and 0.58 um were below
   the rule.

Fix
   A ThickGateOx rectangle covers the tail and its switch together, and the second level-shifter
   pmos moved 0.5 um away from the first.
