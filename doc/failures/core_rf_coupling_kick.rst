Core: power-up kick through the RF coupling caps at ss_cold
===========================================================

A ``signoff run`` read a highest npn Vce of 1.64 V on the transconductor pair at ss_cold with
3.6 V, 6 ns after the supply ramp, while tt and ff_hot stayed below 1.2 V. A 200 ns run of the
``whole`` bench at that corner showed two causes:

- The series mute switches stay open until the mute level shifter wakes at about 88 ns. Through
  the ramp, the pin-side node behind each coupling cap followed its base up to 0.74 V against its
  20 kohm return. When the switches closed, that node fell to 0 V and kicked both bases down by
  0.45 V.
- ``vb_rf`` charged the two 2 pF coupling caps through the divider, so it trailed its final value
  by 0.4 V at the end of the ramp.

The pin-side returns are now 3 kohm, and the 3 pF decoupling of ``vb_rf`` goes to vcc, which
``vb_rf`` follows, so the ramp itself charges the coupling caps. The same 200 ns run then read
1.27 V.
