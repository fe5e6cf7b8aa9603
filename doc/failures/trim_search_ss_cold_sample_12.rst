Trim search: sample 12 at ss_cold gives no value
================================================

In the CI runs of 09cdb99 and 2d2a8f3 the trim search's sample 12 at ss_cold had not finished
after signoff's 30 minutes, and the offset row went unmeasured. Run alone from that run's folder,
its first LO transient took steps near 2 ps, where the other samples take the 10 ps limit, and
ran about four times as long as theirs.

With 60 minutes allowed (63f2566) the sample ran 41 minutes in CI and then failed: the operating
point of its final transient, at the chosen code with the LO on, failed after gmin and source
stepping. ngspice first reported a singular matrix at ``xcore.net_86_55_188_05``, a node inside
the if_p load's chain of resistor units, as it does at the start of each of the bench's operating
points.

Fix: not yet found. The row stands on the pending list with the 35 samples that met it.
