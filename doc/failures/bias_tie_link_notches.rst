Notches at the substrate tie links
==================================

The first DRC run of ``signoff/bias.toml`` (``--only drc``, 2026-12-25) found 14 M1.b errors
(Metal1 space or notch under 0.18 um), one V1.a and two NW.e1.

The ptap PCell insets its Metal1 by 0.03 to 0.175 um from the tie's edge, depending on the tie's
size, and the Metal1 links that joined the tie strips to the left edge's strip and to each other
were drawn to a 0.08 um inset, so they stopped just short of the tie's Metal1 or ran past it.
Two via stacks overlapped on the fold diode's gate bar, which merged two Via1 cuts into one of
0.24 um. The ntap of the pmos row lay 0.6 um inside its well, where ThickGateOx asks for 0.62 um.

Every link now overlaps the tie's Metal1 by 0.3 um or more, the ``vb_cmpc`` pin stack stands past
the end of the gate bar, and the well has 0.8 um of margin. The next run was clean.
