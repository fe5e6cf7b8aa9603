Noise bench lost its operating point at hot_wcs
===============================================

At ``hot_wcs`` (ff, 3.0 V, 85 C, rsil and cmim at wcs, npn at bcs) the operating point of a held
quad state failed from scratch: source stepping failed, and ngspice fell back to a transient
operating point that stopped with "timestep too small". The run gave no value.

The deck now gives the held states fixed nodesets (the tt point, scaled to the supply where a
node follows it). A first try copied the nodesets from the deck's own first operating point and
reset before each state. At ``hot_wcs`` the first state's operating point then failed again
(dynamic and true gmin stepping and source stepping failed, then a transient operating point),
so the copies were dropped. Each analysis also echoes its name, and ``benches/noise_post.py``
fails the run with no figure when the log shows a failed analysis.
