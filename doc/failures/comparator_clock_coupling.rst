Comparator: every positive decision wrong after extraction
==========================================================

Failing case
   ``signoff sim signoff/comparator.toml comparator_decision --corner tt`` with the comparator
   extracted (2026-12-25) read every +1 mV decision as negative, so ``decision_time`` was 50 ns.
   The schematic decided all six correctly in 0.62 ns. The fold outputs were 19 mV apart in the
   right sense, and the latch still fell the wrong way.

Cause
   ``clk_on`` coupled 2.48 fF into ``sa_p`` and 0.94 fF into ``sa_n``. The ``sa_p`` track ran
   beside the ``clk_on`` track across the whole latch, and ``sa_n`` did not. At the rising clock
   the extra 1.5 fF lifted ``sa_p`` by far more than the 19 mV input could offset.

Fix
   The latch nodes swap tracks at the axis, so that each runs beside the same neighbours on one
   half. ``clk_on`` runs lowest, under the quiet fold tracks, and a spur mirrors its drop from the
   clock gate on the other side. The extracted coupling is now 1.473 and 1.445 fF, and the
   comparator decides 0.3 mV inputs correctly at tt.
