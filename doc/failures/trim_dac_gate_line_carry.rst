Trim DAC: steering gate lines beside the cascode nodes
======================================================

The first drawing with few fingers ran each switch's gate line along the top of its row, 0.25 um
above the switch's top strip. In every one-finger row that strip is the drain, the cascode node,
but in bit 5's two-finger row the top strip is a source. The extracted netlist coupled the steering
gates of bits 0 to 4 to their own cascode nodes by 0.19 to 0.88 fF and bit 5's by 0.30 fF, so a
steering edge kicked the cascode nodes on one side of the major carry harder than on the other. The
IF overshot its final value by 0.6 of a step and then decayed with the time constant of its loads.
The settling row (``signoff run signoff/trim_dac.toml``, 2026-12-25, extracted layout) read 4.24,
4.93 and 2.22 ns at tt, ss_cold and ff_hot, against 1.96, 2.08 and 4.55 ns for the drawing with one
finger a unit. With only the couplings between steering gates and cascode nodes taken out of a copy
of the extracted netlist, tt settled in 1.79 ns.

The gate line now runs under the row, beside the tail, and the row reads 1.73, 1.87 and 4.36 ns.
