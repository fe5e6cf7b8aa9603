Comparator: dummy loads tied through the substrate
==================================================

Failing case
   ``signoff run signoff/comparator.toml --only drc,lvs`` (2026-12-25): the dummy load at
   (70, 106.48) reached the rest of its net only through the well or substrate.

Cause
   The dummy rsil segments end on two tie strips beside the loads, and the strips had no metal to
   the ``vss`` rails.

Fix
   A Metal1 strap joins each strip to the ``vss`` rail at its edge of the block.
