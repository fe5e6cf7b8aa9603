Trim DAC: second bit-5 row without its tail
===========================================

The first LVS run of the drawn trim DAC (``signoff run signoff/trim_dac.toml --only drc,lvs``)
found 24 sg13_hv_nmos and 30 sg13_lv_nmos groups in the layout against 22 and 28 in the
schematic, and three nets too many. Bit 5 is drawn as two steering rows, and its riser from the
tail bus landed on the first row only, so the second row's tail, switches and cascodes floated.
Each riser now lands on every row of its bit.
