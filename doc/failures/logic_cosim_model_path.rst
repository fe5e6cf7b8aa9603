Logic: d_cosim image not found from an included netlist
=======================================================

The whole circuit ran without its logic (``mismatched XSPICE/co-simulator input counts: 4/0``).
The d_cosim model card, with its ``$ROOT`` path, was placed in ``orpine_mixer.spice``, which the
deck includes. signoff substitutes the path only in the deck itself, and ngspice lowers the case
of the name that is left.

The model card ``cal_logic`` is now placed in each testbench.
