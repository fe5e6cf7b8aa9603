Comparator: tie contacts too close
==================================

Failing case
   The kit's DRC deck on the first drawing of the array ties (2026-12-25) reported CntB.a, CntB.b
   and M1.c1 errors where the tie rows met the array's side ties.

Cause
   Substrate tie PCells that overlap or abut each place their own contact grid, so the contacts of
   two ties came closer than the rule.

Fix
   Tie pieces keep a gap of 0.4 um and are joined on Metal1 across it.
