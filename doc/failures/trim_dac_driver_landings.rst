Trim DAC: driver pin landings below the area rule and off grid
==============================================================

The first DRC run of the trim DAC gave 21 Metal2 and 7 Metal3 areas under 0.144 um2 (M2.d,
M3.d) and 28 off-grid Metal4 pin shapes. The via landings on the inverters' A and Y pins were
0.3 by 0.3 um and 0.22 by 0.4 um, and the input landings were centred on a 2.5 nm point of the
pin. The landings are now taller, and every input landing is centred 0.47 um into its cell, on
the 5 nm grid.
