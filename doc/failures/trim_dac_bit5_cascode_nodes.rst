Trim DAC: bit-5 cascode nodes joined in the schematic only
==========================================================

With both bit-5 rows on the tail, LVS of the trim DAC still found two nets more in the layout
than in the schematic. The netlist gave the two rows' switches and cascodes one cascode node a
side, while the drawing keeps a node for each row. The second row now has its own nodes
(``casc_p_b`` and ``casc_n_b``) in the netlist, as drawn, and LVS matches.
