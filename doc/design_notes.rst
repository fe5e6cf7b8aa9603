Design notes
============

Each design failure met while building the first cut is kept here with its cause and its fix.
The runs named are scratch runs of the benches under ``benches/`` on the schematic.

Mute switches wired with the gate on the source pin
---------------------------------------------------

The first operating point of the core at tt gave a tail node at 65 mV, one gm base at 0.50 V and
the other at 0.92 V. The series and shunt mute switches had been written as ``d s g b`` instead of
the kit's ``d g s b``, so the shunt switch conducted 80 uA from one base to the other and the pair
collapsed. The terminal order was corrected, and the DC ladder then read a quad Vbc of -0.04 V,
a gm Vbc of +0.23 V and a tail drain of 0.61 V at ss_cold.

Power-up transient put gm Vce above the limit
---------------------------------------------

The whole bench at tt read ``vce_max_v`` of 1.76 V at 103 ns, 3 ns after the supply ramp, on the
gm pair. The gm bases were fed from ``vb_rf`` through a 37 kohm divider with 2 pF of decoupling and
the 2 pF coupling caps behind it, and the tail gate through a 40 ns filter, so the gm emitters
trailed the quad emitters for tens of nanoseconds. The divider was cut to 9 kohm, its decoupling to
1 pF and the tail filter to 10 ns. The same window then read 1.16 V at tt and 0.98 V at ff_hot
with 3.6 V.

d_cosim image not found from an included netlist
------------------------------------------------

The whole circuit ran with the logic absent (``mismatched XSPICE/co-simulator input counts: 4/0``)
because the d_cosim model card, with its ``$ROOT`` path, sat in ``orpine_mixer.spice``, which the
deck includes. The path is substituted only in the deck itself, and ngspice lowers the case of the
unsubstituted name. The model card ``cal_logic`` now lives in the testbench.

Trim search ran every trial at one code
---------------------------------------

The first trim-search run returned code 63 with a DNL of 59 mV. ngspice's ``alterparam`` takes one
parameter a command and silently ignores the rest, so the trial codes never reached the DAC. Each
parameter now has its own ``alterparam`` line. Figures that must outlive an analysis are kept in
control variables, since each analysis opens a new plot and ``destroy all`` removes the vectors.

Power-up kick through the RF coupling caps at ss_cold
-----------------------------------------------------

The first ``signoff run`` read ``vce_max_v`` of 1.64 V at ss_cold with 3.6 V, 6 ns after the
supply ramp, on the gm pair; ff_hot and tt stayed below 1.2 V. A 200 ns run of the whole bench at
that corner showed two causes. The series mute switches stay open until the level shifter wakes
at about 88 ns, and through the ramp the pin-side node behind each coupling cap followed its base
up to 0.74 V against its 20 kohm return; when the switches closed, that node fell to 0 V and
kicked both bases down by 0.45 V. And ``vb_rf`` charged the two 2 pF coupling caps through the
divider, so it trailed its final value by 0.4 V at the end of the ramp. The pin-side return is
now 3 kohm, and the 3 pF decoupling of ``vb_rf`` goes to vcc, which ``vb_rf`` follows through the
ladder, so the ramp itself charges the coupling caps. The same 200 ns run then read 1.27 V.

Trim search lost a sample to its bisection range
------------------------------------------------

The first mismatch run of ``trim_search`` at tt failed one of 12 samples. The comparator's trip
point was bisected over a bench current of plus and minus 20 uA, but without the LO the quad sits
static and one sample's IF was far enough off balance that the trip point lay outside that range,
so every trial decided the same way. The range is now plus and minus 150 uA over 15 steps, and the
deck prints an error line, which fails the sample, when every trial decides the same way. All 36
samples of the CI run then passed.
