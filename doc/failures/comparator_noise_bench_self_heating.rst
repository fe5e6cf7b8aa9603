Comparator: noise bench without an operating point once extracted
=================================================================

Failing case
   ``signoff sim signoff/orpine_mixer.toml noise --corner tt`` with the comparator's layout key
   (2026-12-25) found no operating point: gmin stepping, source stepping and the transient
   operating point all failed. With the comparator schematic the same bench reads 14.01 dB.

Cause
   The extracted netlist gives each npn13G2 only ``nx``, so the preamplifier's 128 instances and
   its 16 dummies run with self-heating on, where the schematic turns it off (``selft=0``)
   because their thermal nodes stall the operating point. With ``selft=0`` added to the npn13G2
   lines of the same extracted netlist, the bench converged and read 14.01 dB. With the dummies
   removed and the pair still self-heating, it failed.

   Tying the dummies to ``vcc`` instead of ``vss`` (which puts them into the schematic) did not
   help: the schematic then failed the same bench, because its operating point is that close to
   the edge. The dummies stay shorted to ``vss``.

Fix
   Open. The preamplifier needs its self-heating off in the extracted netlist, which the
   extraction does not carry over from the schematic.
