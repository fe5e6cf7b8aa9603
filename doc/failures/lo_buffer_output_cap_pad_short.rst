LO buffer: the coupling cap fault's drawing shorted its caps
============================================================

In the CI runs of 2d2a8f3, 63f2566 and 18f977b the ``lo_coupling_cap`` fault went uncaught: the
conversion bench found no operating point on the fault's layout, first on KLU and then, after
63f2566, on the sparse solver too. The fault draws the output caps 4.47 um on a side, and the
drawing script placed each ef pad at the cap's left edge, where its via stack met the Metal5
head of the return resistor that leads to the LO pin. The extracted netlist of the 63f2566 run
held ``cap_cmim lo_p lo_p``: each cap shorted, with the follower's emitter tied to the LO pin.

Fix: the ef pad keeps 1 um clear of the return resistor's head, and a TopMetal1 bar joins it to
the cap's top plate. The nominal drawing is unchanged (an XOR of every layer against the drawing
of 18f977b is empty). On a copy with the fault applied, ``signoff run signoff/lo_buffer.toml
--only lvs,drc`` passes both checks against the fault's netlist, and ``signoff sim
signoff/orpine_mixer.toml conversion --corner tt`` reads a gain of -3.06 dB on the sparse solver
and on KLU alike, so that the conversion deck is back on KLU.
