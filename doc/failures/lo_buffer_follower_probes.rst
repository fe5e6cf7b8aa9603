Follower current probes lost with the LO buffer extracted
=========================================================

The conversion bench as it stood before the LO buffer was drawn, run at tt in the models
configuration with the LO buffer's layout key
(``signoff sim`` of ``benches/conversion.sp`` in a scratch configuration, 2026-12-25), simulated
the whole 150 ns and then stopped at ``meas tran ief_p_min``: ``no such vector as 'ief_p'``.
No gain figure was printed, so the run was void.

The bench read the follower emitter currents through device probes such as
``@q.xdut.xlo.xqf_p1.qnpn13g2[ie]``. In the drawing the two followers of a side share their
nets, and extraction renumbers them, so no device of that name exists.

The bench now reads each side's follower current from a replica of its two followers, driven
through voltage sources at their base, emitter and collector voltages. On the schematic at tt
the two readings of ``follower_min_ma`` were 1.3117 mA from the probes and 1.3115 mA from the
replicas, and they differed by at most 1.8 uA at any point of the window. A unit test keeps the
replicas equal to the LO buffer's followers.

A replica of the sink and the output cap was tried first. It agreed as closely on the schematic,
but with the LO buffer extracted it read 51 uA low at tt, because the current into the wiring
of ``ef`` passes it by, and it would misread in the quad sweep, which scales the sinks of the
netlist but not those of the bench.
