Benches: KLU lost operating points at the crossings
===================================================

The transient benches ran on ngspice's KLU solver for a time, which gave the same figures as the
default sparse solver to six digits and took 7 to 25% less time. KLU then failed to find
operating points that the sparse solver finds. With R_E at 135 ohm and the loads at 1.35 kohm,
the conversion deck on the schematic core at hot_wcs stopped with "Transient op failed, timestep
too small" after gmin and source stepping, the two-tone deck on the extracted core at cold_bcs
failed the same way, and so did the model bench's held transconductor deck at ff_hot with the
``emitter_width`` fault.

Every bench ran on the default sparse solver again, until CI ran over its time limit with every
block extracted: five transient decks are back on KLU (note *CI: the sparse solver's factoring ran
CI over its time limit*).

With every block extracted, a run of ``make crossings`` on 8b9884e (2026-12-26) lost the mute
deck's operating point at ff_hot_3v0 on KLU ("Transient op failed, timestep too small"), the
same failure again. The nine crossing runs that had ended when the run was stopped for CI met
their rows. The mute deck stays on KLU, whose operating point holds at every corner of the
sign-off; at the crossings, that run's failure is a solver failure and gives no figure.
