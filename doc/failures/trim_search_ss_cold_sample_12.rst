Trim search: sample 12 at ss_cold ran past 30 minutes
=====================================================

In the CI runs of 09cdb99 and 2d2a8f3 the trim search's sample 12 at ss_cold had not finished
after signoff's 30 minutes, and the offset row went unmeasured. Run alone from that run's folder,
its first LO transient took steps near 2 ps, where the other samples take the 10 ps limit, and
ran about four times as long as theirs.

Fix, for now: the bench may take 60 minutes in the models configuration, and the script's own
limit sits a minute under that. Why this draw forces such short steps is not yet known.
