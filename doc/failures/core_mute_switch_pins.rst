Core: mute switches wired with the gate on the source pin
=========================================================

The first operating point of the core at tt put the tail node at 65 mV and the two
transconductor bases at 0.50 and 0.92 V. The series and shunt mute switches had been written with
the terminal order ``d s g b`` in place of the kit's ``d g s b``, so the shunt switch conducted
80 uA from one base to the other and the pair collapsed.

The terminal order was corrected in ``circuit/gm.spice``.
