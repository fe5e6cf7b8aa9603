Comparator: Metal2 landings too small
=====================================

Failing case
   The kit's DRC deck (2026-12-25) reported M2.d at the A inputs of the two hold-latch gates.

Cause
   The buffers reach those inputs on Metal3, so the Metal2 of their via stacks was only the
   0.26 um width of the pin by its 0.39 to 0.43 um height.

Fix
   The Metal2 landing is extended 0.1 um beyond the pin at both ends.
