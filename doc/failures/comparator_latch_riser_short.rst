Comparator: latch nodes shorted to the clock
============================================

Failing case
   ``signoff run signoff/comparator.toml --only drc,lvs`` (2026-12-25) found ``clk_on``, ``sa_p``
   and ``sa_n`` on one net.

Cause
   The drain riser of a cross-coupled nmos (up to ``sa_p``) and the gate riser of a reset pmos
   (down to ``clk_on``) ran on Metal2 0.22 um apart, so the two overlapped between their tracks.

Fix
   The cross-coupled nmos moved 1 um outward, which leaves 1 um between the two risers.
