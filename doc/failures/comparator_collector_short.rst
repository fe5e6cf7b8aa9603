Comparator: collectors shorted in the drawing
=============================================

Failing case
   ``signoff run signoff/comparator.toml --only drc,lvs`` (2026-12-25) found one rsil where the
   schematic has two, and ``col_p`` and ``col_n`` on one net.

Cause
   The riser from the ``col_p`` load came down at x = 24.25 um, on top of the collector bus of an
   ``in_n`` column, which ran on up to the ``col_n`` line above the ``col_p`` line.

Fix
   The ``col_n`` line is drawn below the ``col_p`` line, so that every ``in_n`` collector bus ends
   before the ``col_p`` line and the ``col_p`` risers rise from above it.
