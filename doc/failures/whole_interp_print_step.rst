Whole circuit: garbled waveforms with a step above the print step
=================================================================

The first run of the shortened ``whole`` bench read a highest Vce of 1380 V and a supply current
of thousands of amperes. The deck kept ``.options interp`` with a 10 ps print step and a 20 ps
maximum step, and ngspice's interpolation wrote garbage once the internal step passed the print
step. The same run without ``interp`` matched the 10 ps reference.

The bench now writes the simulated points.
