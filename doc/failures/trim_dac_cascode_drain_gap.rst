Trim DAC: cascode drains short of the IF line
=============================================

The first LVS run of the trim DAC reported five sg13_hv_nmos drains a side missing from
``if_p`` and ``if_n``. In each steering row the Metal2 that joins the cascode's drain strap to
the via stack under the IF line began at the stack, which left a gap wherever the strap ended
more than 0.3 um short of the line (the rows of bits 0 to 3 and the half step). The Metal2 now
spans both the strap and the stack in every row.
