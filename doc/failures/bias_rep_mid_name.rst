Replica midpoint merged away by extraction
==========================================

The first extracted netlist of the bias (``signoff extract signoff/bias.toml bias``,
2026-12-25) had no ``rep_mid``. The node between the fifth and sixth load replica segments came
out as ``net_16_5_65``, while the trim search sets a nodeset on ``xdut.xbias.rep_mid``.

LVS merges series resistors, so the inner nodes of the replica chain match no net of the
schematic and keep the names that extraction makes up. A Metal1 label ``rep_mid`` now marks the
bottom strap of segments 5 and 6. LVS still matches, the label is no port, and the extracted
netlist names the node ``rep_mid``.
