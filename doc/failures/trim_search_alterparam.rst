Trim search: every trial ran at one code
========================================

The first ``trim_search`` run chose code 63 and read a DNL of 59 mV. ngspice's ``alterparam``
takes one parameter a command and ignores the rest without a warning, so the trial codes never
reached the DAC.

Each parameter now has its own ``alterparam`` line. Figures that must outlive an analysis are
kept in control variables, because each analysis opens a new plot and ``destroy all`` removes
the vectors.
