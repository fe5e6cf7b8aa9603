Trim DAC: settling check passed a slow tail
===========================================

The first cut of the settling post script accepted a final value if the IF moved by less than
10% of a step over the last 5 ns of its code. Its test with a 40 ns time constant showed that
such a tail passes (0.07 mV over the window against a 2 mV step) while the IF still lies 0.5 mV
from its final value, so the settling time would be read against the wrong value. The limit is
now 2% of a step; the simulated IF moves by under 1 uV in those windows at every corner.
