CI: the sparse solver's factoring ran CI over its time limit
============================================================

With every block drawn, the models configuration simulates 5585 equations, and CI on 5ffc43f
did not end within its 120 minutes. Run by hand from one of those runs' folders, alone on the
machine, the whole bench took 1348 s at tt and 2298 s at ss_cold and 3.6 V, and ngspice's default
sparse solver spent 431 and 1070 s of them factoring. The two configurations that CI runs side by
side had 16 simulations on the 8 cores at once, and the whole bench's runs started last.

Fix: the transient decks whose operating point KLU finds at every corner of the sign-off run on
KLU again: ``conversion``, ``whole``, ``mute``, ``two_tone`` and ``top_conversion``.
``conversion`` went back to the sparse solver for one commit (63f2566), after KLU had found no
operating point for the ``lo_coupling_cap`` fault's layout; the sparse solver found none either,
and the cause was a short in that drawing (note *LO buffer: the coupling cap fault's drawing
shorted its caps*). ``whole``
starts with every supply at zero, so its operating point is trivial. On the same netlists KLU ran
the whole bench at ss_cold and 3.6 V in 930 s, the conversion deck at tt in 166 s against 348 s,
and the two-tone deck at tt in 446 s against 1101 s, and every figure agreed with the sparse
solver's to 0.0001 dB or mV.

The trim search stays on the sparse solver. Under KLU, 6 of its first 30 samples lost an
operating point ("singular matrix" at a PSP transistor's noise node, then a failed source
stepping), even with each analysis started from the last one's solution through ``alter`` and
with a 1 Tohm shunt on every node; the sparse solver finds all of them. With ``noopiter`` as well
(the decks of 6d0f7d8, ss_cold, 2026-12-26) KLU lost the operating points of samples 1 and 3 in
their first six (source stepping failed after a singular matrix at a PSP transistor's noise
node), and the samples that it finished took as long as on the sparse solver. The noise bench stays on
the sparse solver, whose ``.noise`` KLU breaks, and so do the supply-rejection and model benches.

The crossings run the same four decks outside CI. KLU lost operating points there before (note
*Benches: KLU lost operating points at the crossings*), so a crossing run of these decks that fails
on its operating point is a solver failure to be read as such, not a figure.
