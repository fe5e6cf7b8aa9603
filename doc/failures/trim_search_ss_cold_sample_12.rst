Trim search: sample 12 at ss_cold gives no value
================================================

In the CI runs of 09cdb99 and 2d2a8f3 the trim search's sample 12 at ss_cold had not finished
after signoff's 30 minutes, and the offset row went unmeasured. With 60 minutes allowed (63f2566)
the sample ran 41 minutes in CI and then failed: the operating point of its final transient, at
code 36 with the LO on, failed after gmin and source stepping, and every node read NaN.

Cause: ngspice first tries each operating point by plain Newton iteration from zero, and on the
extracted blocks that start fails at every operating point of the deck (each of the 27 falls
back to gmin stepping, at every corner). At code 36 the failed start left a NaN in the npn's
self-heating ("The temperature limiting function received NaN"), and the gmin and source stepping
that followed did not converge. Run alone from the folder of the 63f2566 run, that transient
fails the same way; with ``noopiter``, which goes to gmin stepping at once, it converges and
reads 1.29 mV after trim. The first LO transient takes the 10 ps limit throughout (2924 points
in 29.1 ns), so an earlier reading of steps near 2 ps there is not borne out by that log.

Fix: the deck sets ``noopiter``. On the netlists of 63f2566 every figure of samples 1 to 5 at
ss_cold came out the same to the six digits printed, and the failed plain starts, about 17 s an
operating point at ss_cold, are no longer spent.
