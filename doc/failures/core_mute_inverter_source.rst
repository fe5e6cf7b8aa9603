Core: mute inverter source on vdd_logic
=======================================

LVS put the source of one sg13_lv_nmos on ``vdd_logic`` in the schematic and on ``vss`` in the
layout. The transconductor netlist gave the inverter nmos (``xinv``) the source ``vdd_logic``, so
when the mute was asserted the inverter pulled ``mute_b`` towards ``vdd_logic`` and never below a
threshold.

The netlist now has ``vss`` there, and the Metal1 strap that joins the inverter sources in
``layout/core.py`` goes to the bottom tie row.
