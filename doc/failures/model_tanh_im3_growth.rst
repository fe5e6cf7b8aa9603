Transconductor tanh could not follow the held IM3
=================================================

With k3 fitted at two tone powers, the tanh transconductor of the model missed the
transistors' IM3 at the third power by 10 to 13% (extracted core at tt, quad held, -28 to
-19 dBm a tone, 2026-12-25). The held core's IM3 over the fundamental grew by 6.30, 6.45 and
6.78 dB for each 3 dB of drive, faster than the 6 dB of a third-order term, while a tanh grows
slower.

An emitter-degenerated pair clips hard at its tail current, so its fifth-order term has the
sign of its third-order term and IM3 grows faster. The model's transconductor is now that
pair, with the emitter nodes of the quad in the same fit. Fitted at -28 and -22 dBm it misses
the held IM3 by 0.5% at -25 dBm and 4% at -19 dBm, and its tail comes out at 1.11 mA against
the 1.2 mA drawn. Without the emitter nodes the same pair missed by 16% at -19 dBm.
