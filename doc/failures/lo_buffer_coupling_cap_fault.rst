LO coupling cap fault missed with the LO buffer extracted
=========================================================

The planted fault ``lo_coupling_cap`` shrank the LO buffer's output caps in the netlist alone.
With the LO buffer's layout key in the models configuration, the conversion bench at tt on the
patched netlist (``signoff sim signoff/orpine_mixer.toml conversion --corner tt``, 2026-12-25)
simulated the extracted drawing, which still held the 3 pF caps, so the fault left the gain
row met and was no longer caught.

The patch now shrinks the cap in ``layout/lo_buffer.py`` as well, and its fault entry rebuilds
the layout. The patched drawing passes DRC and LVS against the patched netlist, and the same
conversion run read a gain of -2.67 dB with 14 mV of LO at the quad bases.
