Comparator: preamplifier Vce at enable
======================================

Failing case
   The first cut of the enable switched the fold gates: a pass switch to ``vb_cmpc`` and a pull-up
   to ``vcc`` while ``en`` was low. In a probe deck of the decision bench (schematic, tt at 3.3 V,
   2026-12-25) the pair's Vce reached 1.78 V 3 ns after ``en`` rose, against the 1.5 V row of the
   whole circuit.

Cause
   The fold gates, held at ``vcc``, dumped their charge into ``vb_cmpc``, which has no decoupling
   and recovers at the 50 uA of its diode. The fold took about 30 ns to turn on, while the tail
   switch pulled the emitters down at once and the collectors still sat at ``vcc``.

Fix
   The fold gates stay on ``vb_cmpc`` and the switches sit in the fold drains. The fold then holds
   the collectors near their final level from the start. With the emitter hold at 4 um and the
   fold gate capacitor of the next note, the same probe at 3.6 V read at most 0.94 V at enable and
   1.23 V at disable over the three corners.
