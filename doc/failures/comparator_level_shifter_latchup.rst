Comparator: level shifter without a tie
=======================================

Failing case
   The kit's DRC deck (2026-12-25) reported LU.b on the nmos of the ``en`` level shifter.

Cause
   The level shifter sits beside the standard-cell row, whose ties lie only under the cells, and
   the nearest tie row was 31 um below.

Fix
   A substrate tie runs under the level shifter's ``vss`` rail.
