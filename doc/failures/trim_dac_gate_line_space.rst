Trim DAC: gate line too close to bit 5's switch
===============================================

The first DRC run of the drawing with few fingers (``signoff run signoff/trim_dac.toml --only
drc,lvs,pex``) gave two M1.e errors (0.22 um beside a line wider than 0.15 um over a run of more
than 1 um), one on each side of bit 5's row. The gate line ran 0.2 um from the switch's top
source strip along the whole 8 um finger. The line moved to 0.25 um, and it now runs under the
row, 0.3 um from the tail.
