DAC source unit off the PCell's width grid
==========================================

The first run of ``layout/bias.py`` stopped in the ``mos`` primitive of ``layout/draw.py`` with
an ``IndexError``, because it found no source strip on the 0.584 um pmos unit of the DAC source
and cascode gates.

The kit's PCell draws widths on a 10 nm grid and made the finger 0.58 um wide, while ``mos``
looks for strips of the width asked. The netlist's units are now 0.58 um, which the PCell draws
exactly. That is 0.7% less current into ``vb_dac`` and ``vb_dacc``, and ``vb_dac`` reads 1.3 mV
lower at tt (1.0313 against 1.0326 V on the schematic).
