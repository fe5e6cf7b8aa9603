Comparator: preamplifier saturated at enable
============================================

Failing case
   With the fold switches in the fold drains, a probe deck of the decision bench (schematic,
   2026-12-25) showed ``vb_cmpc`` falling from 1.20 V to 0.40 V at ss_cold as ``en`` rose, and the
   collectors falling to 1.53 V, 0.39 V below the bases (0.58 V at ff_hot) for a few ns.

Cause
   The fold drains fall by about 2 V at enable and pull ``vb_cmpc`` down through the folds' Cgd.
   ``vb_cmpc`` has only the fold gates and its diode on it, and the diode reaches it through the
   bias block's 20 kohm string.

Fix
   0.25 pF from ``vb_cmpc`` to ``vcc`` inside the comparator. The dip is then 0.45 V at ss_cold,
   the base-collector forward bias at most 0.16 V (0.26 V at ff_hot), and ``vb_cmpc`` is back
   within 0.6 mV by the first decision. 0.78 pF removed the forward bias but left 8 mV at the first
   decision, because the string makes the recovery about 25 ns a time constant.
