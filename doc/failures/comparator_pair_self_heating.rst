Comparator: self-heating stalled the operating point
====================================================

Under mismatch the operating point of the first comparator did not converge. The thermal node of
each npn13G2 in the preamplifier pair stalled it.

Self-heating is off in the pair (``selft=0``). Each instance dissipates about 1 uW, which heats it
by under 0.02 K.
