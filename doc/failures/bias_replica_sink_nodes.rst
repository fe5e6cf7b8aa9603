Replica sink units not joined between the rows
==============================================

The first LVS run of the drawn bias found 22 sg13_hv_nmos in the layout against 12 in the
schematic, with parallel devices merged, and ``ref_mid`` and ``rep_e`` unmatched.

Each of the six replica sink columns joined its mirror drain to its own cascode source, so the
layout held six ``rep_s`` nodes where the netlist has one, and the units could not merge as
parallel devices. A Metal3 line between the mirror row and the cascode row now joins the six
risers, and LVS matches.
