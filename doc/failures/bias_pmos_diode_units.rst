Pmos diode in units moved the DAC and comparator gates
======================================================

The first drawing split the pmos mirror's diode (10/2 um) into five 2/2 um units, the size of the
comparator tail source beside it. The operating point at tt, on the schematic in a scratch deck of
``mixer_analog`` that printed every bias output (``signoff sim``, 2026-12-25), moved ``vb_dac``
from 1.0326 to 1.0241 V, ``vb_dacc`` from 1.5620 to 1.5561 V and ``vb_cmp`` from 1.2339 to
1.2219 V. Splitting the DAC source into eight single units alone moved none of them.

Five narrow fingers need less gate drive than one 10 um finger for the same 50 uA, so ``pref``
and every current sourced from it moved. The diode stays one 10/2 um device, drawn in the middle
of the pmos row with the DAC source units either side of it.
