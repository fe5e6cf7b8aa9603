Bias: transconductor Vce over the limit after the supply ramp
=============================================================

The ``whole`` bench at tt read a highest npn Vce of 1.76 V on the transconductor pair, 3 ns after
the supply ramp. The pair's bases were fed from ``vb_rf`` through a 37 kohm divider with 2 pF of
decoupling and the 2 pF coupling caps behind it, and the tail gate through a 40 ns filter, so the
pair's emitters trailed the quad's emitters for tens of nanoseconds.

The divider was cut to 9 kohm and the tail filter to 10 ns (5 kohm and 2 pF).
