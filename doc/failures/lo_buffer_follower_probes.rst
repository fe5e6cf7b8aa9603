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

The bench now reads each side's follower current as the current of a replica sink driven at the
same gate and drain voltages plus that of a replica coupling cap driven at the same plate
voltages. On the schematic at tt the two readings of ``follower_min_ma`` were 1.3117 mA from the
probes and 1.3115 mA from the replicas, and they differed by at most 1.8 uA at any point of the
window. A unit test keeps the replicas equal to the LO buffer's sink and cap.
