Core: Via2 cuts off size at other quad counts
=============================================

Drawn at 4 and 5 instances a quad transistor, the core had 12 Via2 cuts of 0.185 and 0.195 um
in DRC (V2.a). Each cut's two edges were rounded to the 5 nm grid separately.

The via array's origin is now rounded once, and every cut keeps its exact size and pitch.
