Bias: calibration enabled at the end of the ramp ended one code away
====================================================================

On the schematic core, with ``en`` raised together with the reset release at the end of the
supply ramp, the calibration ended at -1.30 mV at tt and -1.22 mV at ss_cold, one code away from
the +0.42 and +0.39 mV that the ``whole`` bench read with ``en`` at 350 ns. The bench also read the
offset before trim while the supply current was still rising (5.81 mV at ss_cold in that CI run,
against 1.32 mV on the settled circuit).

The DAC source gate ``vb_dac`` was fed by four DAC units (2.9 uA), which charge its 3.3 pF of
source gates and decoupling in about 2 us, so the early bits were searched with a DAC step well
below its final value.

``vb_dac`` is now fed by 32 units (23 uA, 20 uA more supply current) and settles about 150 ns
after the ramp. The ``whole`` bench reads the offset before trim after a second reset, on the
settled circuit.
