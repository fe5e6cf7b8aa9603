Nodesets of the held states broke the noise bench at cold_bcs
=============================================================

The design review saw the noise deck's operating point fail at ``hot_wcs`` from scratch, so the
held states were given fixed nodesets at the tt point, scaled to the supply. On the netlists with
every block extracted, those nodesets made things worse. At ``cold_bcs`` (ss, 3.0 V, -40 C, rsil
and cmim at bcs, npn at wcs) every operating point of the deck failed: gmin stepping stopped on a
singular matrix at ``vb_tail_h``, source stepping failed, and ngspice fell back to a transient
operating point. The nodesets sit up to 0.2 V off the cold point (quad inputs at 1.28 V against
1.48 V). A second try copied the nodesets from the deck's own first operating point, and then the
first held state failed the same way at ``hot_wcs``.

Without nodesets, the deck's operating point converged by dynamic gmin stepping in both held
states at all five crossings (an operating-point copy of the deck through ``signoff sim``'s own
netlists, 2026-12-25). The held states therefore have no nodesets of their own. Each analysis echoes its name, and
``benches/noise_post.py`` fails the run with no figure when the log shows a failed analysis, so
a lost operating point can no longer pass as a figure.
