Comparator: collectors at vcc with the preamplifier off
=======================================================

With the preamplifier unbiased after calibration, its collectors rise to vcc and the pair's Vce
reaches about 1.7 V at 3.6 V for as long as the mixer runs, against the 1.5 V of the Vce row.

The tail and the fold follow ``en``, and while ``en`` is low an nmos emitter hold (16/0.45 um)
keeps the emitters a threshold below vcc.
