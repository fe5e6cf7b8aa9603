Trim DAC: trim search slowed by 63 unit cells
=============================================

The first DAC netlist held 63 separate unit cells, each with its own source, steering pair and
cascodes, and a trim search took about 6 minutes a sample.

Only the unit sources are separate instances now, because they alone set the mismatch of the step.
The steering pair and cascodes of a bit serve all of its units.
