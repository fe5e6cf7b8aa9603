Noise: the operating point without the plain Newton start
=========================================================

In a clean-clone run of ``.ci/run`` on f6a3c62 (2026-12-26) the noise bench at tt found no
operating point: with ``noopiter`` its first operating point went straight to gmin stepping,
which met a NaN in the npn's self-heating ("The temperature limiting function received NaN"),
and gmin and source stepping both failed; the run then went on past signoff's 30 minutes. At
ss_cold (``signoff sim``, the same day) and at ff_hot in that run the same deck converged. In the
CI run of 63f2566, with the plain Newton start, every corner converged.

Fix: the noise deck keeps the plain Newton start, as in 63f2566. The trim search, supply-rejection
and model benches keep ``noopiter``: in the same run every one of their operating points
converged, at every corner and in every mismatch sample (note *Trim search: sample 12 at ss_cold
gives no value*, where the plain start was what failed). Which start meets the NaN depends on the
deck and the corner, so a failed operating point is reported as a failed run, never read.
