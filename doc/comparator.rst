Comparator
==========

The comparator watches the two IF nodes during calibration and tells the calibration logic, once
a clock cycle, which of them is higher. A bipolar preamplifier takes the IF nodes at their DC
level, a pmos fold carries its output down into the logic domain, and a StrongARM latch at
``vdd_logic`` decides and hands the decision to a NAND hold latch. The block is
``circuit/comparator.spice`` and is drawn by ``layout/comparator.py``. It uses kit standard cells,
so a deck that includes it must also include the kit's ``sg13g2_stdcell.spice``.

.. image:: comparator_layout.png
   :width: 60%

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 20 12 68

   * - Port
     - Direction
     - Description
   * - ``in_p``, ``in_n``
     - input
     - IF nodes, DC coupled, 1.8 to 2.7 V common mode
   * - ``clk``
     - input
     - ``cmp_clk`` of the logic, decision on the rising edge, at least 25 ns high and 25 ns low
   * - ``en``
     - input
     - 1 powers the comparator up, 0 powers it down and clears ``out``
   * - ``out``
     - output
     - 1 when ``in_p`` is higher, drives one sg13g2_buf_1
   * - ``vb_cmp``, ``vb_cmpc``
     - input
     - tail and fold gate bias from the bias block
   * - ``vcc``, ``vdd_logic``, ``vss``
     - supply
     - analog supply, logic supply, ground

Circuit and sizing
------------------

.. list-table::
   :header-rows: 1
   :widths: 22 28 50

   * - Device
     - Size
     - Reason
   * - Preamplifier pair
     - npn13G2, 64 Nx=1 instances a side
     - the area draw alone gives 0.55 mV of offset sigma at 85 C with 64 and 0.77 mV with 32,
       and the fold and latch need the rest of the 2.3 mV budget
   * - Tail
     - sg13_hv_nmos 20/2 um, 0.2 mA
     - twenty times the ``vb_cmp`` diode of the bias block, one sixth of the core's tail
   * - Collector loads
     - four rsil segments of 1 by 181 um a side (5 kohm)
     - the core's load segment, so the collector drop tracks the IF drop
   * - Fold
     - sg13_hv_pmos 60/0.4 um a side
     - 1/gm near 1 kohm, well below the collector load
   * - Fold loads
     - rppd 2 by 50 um (6.5 kohm) with 0.5 pF to ``vss``
     - latch inputs near 0.65 V, and the latch reset kicks them by under 0.1 V
   * - Latch input pair, cross-coupled pairs
     - sg13_lv nmos 16/0.5 um, sg13_lv 4/0.3 um
     - sized for matching
   * - Fold gate capacitor
     - cmim 12.9 um square (0.25 pF) from ``vb_cmpc`` to ``vcc``
     - holds the fold gates against the kick of the fold drains at enable
   * - Tail switch, emitter hold
     - sg13_hv_nmos 8/0.45 um, 16/0.45 um
     - the switch drops 56 to 88 mV, and the hold keeps the emitters a threshold below ``vcc``
       while the comparator is off

Each collector carries 0.1 mA of pair current and 0.1 mA of fold current. The collector voltage
is ``vb_cmpc`` plus one pmos Vsg, and ``vb_cmpc`` hangs from ``vcc`` through a string of the same
rsil in the bias block, so the collector drop is a fixed current times rsil and follows the IF
drop over process, temperature and supply. That keeps the pair's Vce and Vbc in range at every
corner.

The npn13G2 instances have self-heating turned off (``selft=0``). Each dissipates about 1 uW,
which heats it by under 0.02 K, and the thermal node stalled the operating point under mismatch
(note *Comparator: self-heating stalled the operating point*).

Enable
------

The comparator draws no current while ``en`` is low. A level shifter, drawn like the core's mute
level shifter, takes ``en`` to ``vcc`` as ``en_hv`` and ``en_hv_b``. The tail switch sits in the
tail's drain and follows ``en_hv``, which rises slowly and falls hard. The fold switches sit in
the fold drains and follow ``en_hv_b`` through an inverter, which turns them on before the tail
and off after it. The fold gates themselves stay on ``vb_cmpc``. The fold then holds the collectors
near their final level while the tail turns on, and it holds them down while the emitters rise at
disable. While ``en`` is low the emitter hold keeps the emitters a threshold below ``vcc``, so the
pair's Vce stays low with the collectors at ``vcc``.

Turning the tail on lifts ``vb_cmp`` by about 25 mV through the tail's channel charge, and 3 to
5 mV of that is left at the first decision, 75 ns later. The failures behind this arrangement are
kept in the notes *Comparator: collectors at vcc with the preamplifier off*, *Comparator:
preamplifier Vce at enable* and *Comparator: preamplifier saturated at enable*.

Latch
-----

The StrongARM latch is clocked by ``clk`` AND ``en`` (``clk_on``). It precharges while ``clk_on``
is low and regenerates when it rises. Its two outputs go through identical buffers into the NAND
hold latch, because the hold latch loads its two inputs differently and by state, which showed up
as memory at 85 C. ``out`` goes high when V(``in_p``) > V(``in_n``) at the rising edge of ``clk``
and holds until the next one. While ``en`` is low the clock is gated off and the hold latch is
cleared.

The logic gives the comparator 25 ns high and 25 ns low, where the first cut asked for 50 ns each.
A scratch deck of the comparator and the bias block alone (schematic, inputs from 500 ohm at a
common mode 1 V below vcc, the input changed at each falling clock edge, recorded with 1181f9c)
shows what the shorter halves cost:

.. list-table::
   :header-rows: 1

   * - Corner
     - Clock halves
     - Decided correctly
     - Decided wrongly
   * - tt, ff_hot
     - 25 ns
     - 50 uV after 60 mV of the opposite sign
     -
   * - ss_cold
     - 25 ns
     - 150 uV after 60 mV, 50 uV after 15 mV
     - 100 uV after 60 mV, 50 uV after 30 mV
   * - every corner
     - 50 ns
     - 50 uV after 60 mV
     -

At ss_cold the comparator therefore carries about 0.2% of the previous input into the next
decision. That is the same order as the 0.2 mV left of a 28 mV DAC step, and far below a DAC step
and the comparator's offset budget of 2.3 mV. A residue within that margin can end the search one
code away.

Drawing and matching
--------------------

The block is 140.0 by 187.4 um (``make layout`` of f3590e2, 2026-12-25). From the bottom edge up it
holds the input pins, the tail and its switch under the preamplifier array, the fold devices, the
collector loads, the fold loads and their capacitors, the StrongARM latch, and a row of kit
standard cells with the level shifter to its right. ``in_p`` and ``in_n`` are on the bottom edge,
``clk``, ``en``, ``out`` and ``vdd_logic`` on the top edge, and ``vb_cmp`` and ``vb_cmpc`` on the
left edge. The ``vcc`` rail crosses the block on Metal4, and ``vss`` is labelled at both bottom
corners.

- **Preamplifier array.** 16 columns of eight Nx=1 instances between two dummy columns, which
  keep the columns' wiring and ties on ``vss`` but hold no transistor (note *Comparator: noise
  bench without an operating point once extracted*). The columns alternate ABBA between the ``in_p`` side and the ``in_n`` side, so both
  centroids sit on the array centre in x and y. The right half is the mirror image of the left,
  buses included.
- **Fold.** The two pmos are mirrored about the axis, each in its own well on its collector, with
  the well tie on the inner side and the switch on the outer side.
- **Loads.** Each load is drawn as eight series segments of 90.5 um along x, interdigitated ABBA
  in rows with a dummy row above and below. The straps alternate between the two ends, so each
  load's collector and ``vcc`` ends come out on its own side.
- **Latch.** The nmos row is below and the pmos row flipped above it, mirrored about the axis.
  ``clk_on`` runs between the two fold tracks, which both span it, and the two latch nodes swap
  tracks at the axis, so that each sees the same neighbours. A spur of ``clk_on`` mirrors its drop
  from the clock gate on the other side. A clock that couples more into one latch node than the
  other is an offset, and 1.5 fF of difference beat a 1 mV input (note *Comparator: every
  positive decision wrong after extraction*).
- **Standard cells.** The clock gate, the two buffers mirrored about the axis and the hold latch
  share one row above the latch.
- **Ties.** Tie stripes run down both edges and along the bottom, and the array's tie rows run out
  to them. Tie pieces keep a gap of 0.4 um, bridged on Metal1 (note *Comparator: tie contacts too
  close*).

Own row
-------

``signoff/comparator.toml`` lists the comparator alone, so its bench drives the extracted
comparator from the schematic core, LO buffer, bias and trim DAC. The bench
(``benches/comparator_decision.sp``) holds the core at its DC point with the RF and LO idle and
the DAC at mid-scale, muted as in a search, and drives the comparator's inputs through the IF
node's impedance with ±1 mV, whose sign flips at each rising edge of the logic clock. The first
decision after ``en`` is +1 mV, against the cleared output.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Row
     - Limit
     - Figure
   * - ``decision_time``
     - at most 25 ns
     - worst time from the start of a clock pulse until ``out`` holds the right decision, the
       first decision after ``en`` included. A wrong or absent decision counts as the 50 ns clock
       period
   * - ``tie_distance``
     - at most 20 um
     - farthest N+ active outside a well from a substrate tie (LU.b)
   * - ``wide_metal_space``
     - at least 0 um
     - least margin of the space beside a wide line over its rule

No run of these rows on the current drawing is recorded yet.

In the models configuration
---------------------------

``signoff/orpine_mixer.toml`` simulates the comparator extracted. With the comparator extracted,
the ``noise`` bench finds no operating point, because the extracted netlist gives each npn13G2 of
the preamplifier its self-heating back (note *Comparator: noise bench without an operating point
once extracted*). That note is open.
