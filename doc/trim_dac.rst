Trim DAC
========

The trim DAC holds the IF offset correction that the calibration search finds. It steers 63
unit currents of 0.73 uA, and one half-unit current, between ``if_p`` and ``if_n``, where they
flow in the core's loads. Bit k has 2^k units. When ``trimK`` is high its units pull on ``if_p``,
and when it is low on ``if_n``, so the DAC adds a differential offset of (63 - 2 code)
times half a step, about ±63 mV, in steps of 1.9 to 2.0 mV at tt. The half-unit cell sits
on ``if_n`` while ``mute`` is high and moves to ``if_p`` when the search ends, so the sign-only
search rounds instead of truncating. The block is ``circuit/trim_dac.spice`` and is drawn by
``layout/trim_dac.py``. Its bias comes from the bias block and its load is the core.

Each unit is a long sg13_hv nmos source with its gate on ``vb_dac``. The units of one bit share
a tail node, which an sg13_lv nmos pair steers to one of two sg13_hv cascodes (gate ``vb_dacc``),
whose drains are the IF nodes. The cascodes take the whole IF swing, so no lv device sees more
than the logic supply. Kit inverters (sg13g2_inv_1) drive the steering gates, two a bit, from a
filtered copy of ``vdd_logic`` (note *Trim DAC: logic supply ripple at the IF*). The DAC draws
its 46 uA from the IF nodes and nothing from ``vcc``.

The step is twice the unit current times the IF node's resistance, R_L in parallel with the
10 kohm user load. The unit current is a fixed ratio of the bias block's reference, so the step
follows rsil through R_L, diluted by the fixed user load. In the CI run of 2026-12-25 on a clean
clone of e5bc771 (DAC schematic), the ``trim_search`` bench read steps of 1.84 to 2.10 mV over the
three corners and their 12 mismatch samples each.

Sizing
------

.. list-table::
   :header-rows: 1
   :widths: 22 24 54

   * - Device
     - Size
     - Reason
   * - Unit source
     - W/L = 1/10 um, one instance a unit
     - 0.73 uA from ``vb_dac`` with about 1% sigma a unit. The long channel keeps the output
       resistance high, so the unit current holds as the IF moves.
   * - Half-step cell
     - two unit sources in series
     - half the unit current from the same unit geometry, so it tracks the units
   * - Steering pair
     - W/L = 0.5/0.13 um a unit, one finger (two for bit 5)
     - minimum length for little gate charge, and 0.5 um of width a unit keeps the tail above
       0.45 V at ss_cold. The pair only steers and its matching does not set the step, so it
       needs no finger a unit.
   * - Cascodes
     - W/L = 1/1 um a unit, one finger (two for bit 5)
     - keep the IF nodes off the lv pair. They only isolate, so one finger is enough.
   * - Bit 5 pair and cascodes
     - two fingers each, 8 um (pair) and 16 um (cascode)
     - the row is no longer than bit 4's, which keeps the block 90 um wide. The cascode's two
       fingers share their drain strip on the IF node.
   * - Supply filter
     - rppd 0.5 x 48 um (25 kohm), cmim 36.5 um square (2 pF)
     - a 50 ns RC, so ripple on ``vdd_logic`` does not reach the IF through the channel charge of
       the on switches, and the gates are still up within 150 ns of power-up
   * - Drivers
     - sg13g2_inv_1, two a bit
     - the first inverter drives the n-side switch, the second the p-side switch

The netlist has one instance for each drawn unit source, named by its cell of the array (for
example ``Xsrc_c2r6``, column 2, row 6, is bit 0). The kit draws MOS mismatch for each instance,
so every drawn unit gets its own draw in the schematic as in the extracted netlist. Each steering
switch and cascode is one instance with its drawn finger count, and its junction areas and
perimeters are those of the extracted netlist, summed for each terminal, so the schematic
simulates what is drawn. Steering pairs and cascodes are not split into units, because they do
not set the step and each extra instance slows the trim search (note *Trim DAC: trim search
slowed by 63 unit cells*).

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 24 12 14 50

   * - Port
     - Direction
     - Edge
     - Description
   * - ``if_p``, ``if_n``
     - output
     - bottom and top
     - IF nodes, current sinks through the cascodes; Metal5 lines through the block at 20 um
       either side of its axis, labelled at the bottom edge
   * - ``trim0`` to ``trim5``
     - input
     - top
     - code, ``trim5`` is the MSB, 1 pulls on ``if_p`` (Metal4)
   * - ``mute``
     - input
     - top
     - 1 puts the half step on ``if_n`` (during the search), 0 on ``if_p`` (Metal4)
   * - ``vdd_logic``
     - supply
     - top
     - logic supply into the filter (Metal1, on the axis)
   * - ``vb_dac``, ``vb_dacc``
     - input
     - left
     - unit source gate (Metal2) and cascode gate (Metal4)
   * - ``vss``
     - supply
     - bottom
     - tie row and rail (Metal1 to Metal3), labelled at its left end
   * - ``vcc``
     - supply
     - bottom
     - Metal4 rail across the block for the blocks around it, with no connection inside

Drawing and matching
--------------------

.. image:: trim_dac_layout.png
   :width: 600

The block is 90.0 by 128.2 um and is placed centred above the core, whose IF pins it meets at
its bottom edge. From the bottom it holds the ``vss``, ``vcc`` and ``vb_dac`` rails, the source
array, the tail buses, the steering rows, the drivers, and the supply filter under its
capacitor. The IF lines run straight from the bottom edge to the top edge on Metal5, so the
comparator above can meet them at the top edge.

The 65 unit sources form one array of five columns and 13 rows, with a dummy unit at both ends
of every column (gate, source and drain on ``vss``). Each column has a tie rail on one side,
which carries its units' sources, and a gate rail on the other. Every bit maps onto itself when the array is turned by
180 degrees about the centre cell, so each bit's centroid is the array's centre:

.. code-block:: text

   row 12   5 4 5 4 5
   row 11   3 5 2 5 3
   row 10   5 4 5 4 5
   row  9   4 5 3 5 4
   row  8   5 3 5 1 5
   row  7   4 5 h 5 2
   row  6   5 4 0 4 5
   row  5   2 5 l 5 4
   row  4   5 1 5 3 5
   row  3   4 5 3 5 4
   row  2   5 4 5 4 5
   row  1   3 5 2 5 3
   row  0   5 4 5 4 5

Bit 5 fills a checkerboard, bit 0 takes the centre cell, and the two series halves of the
half-step cell (``l`` and ``h``) sit either side of it. The other bits were placed by an exhaustive
search over the remaining cell pairs that keeps the second moments of each bit's positions
nearest to its share of the array's, so a quadratic gradient largely cancels too. The two columns right of the axis are mirror
images of the two on its left, so the array is its own mirror image except for the bit
assignment. Each unit's drain reaches its bit's track on Metal3 over the gates of its column,
and the tracks join on one Metal2 bus a bit above the array. The centre column's tracks go on up
as the risers to the steering rows, so bit 0 and the half step need no bus. Grounded Metal4
strips lie under both IF lines over the array, so neither IF line sees a tail track.

The steering rows sit directly above the array, one for each bit, bit 5 at the bottom and the
half step at the top. The kit's PCells are turned so that their fingers run along the row, so a
wide finger makes a long row and not a tall one. Each row is drawn once for the p side and placed
again mirrored for the n side, so ``if_p`` and ``if_n`` see the same devices and wiring:

- The cascode lies across its IF line, which lands on the cascode's drain strip through a via
  stack. Its gate bar at the outer end reaches a ``vb_dacc`` line at each end of the rows.
- The switch lies inside it. A short link joins the switch's drain to the cascode's source bar.
- The switch's sources join at its inner end, and the tail runs on from there to the axis,
  where the riser lands.
- The switch's gate line runs under the row, beside the tail, to its driver line.

The gate line must stay off the cascode node. A steering edge coupled into the cascode nodes of
bits 0 to 4 and not into bit 5's upsets the balance of the major carry, and the IF overshoots its
final value (note *Trim DAC: steering gate lines beside the cascode nodes*). Ties run along the rows above and below.

The drivers are two abutting groups of seven inverters either side of the axis, the p-side
group mirrored. The first inverter of bit k sits k places from the axis on the n side, its second
at the mirror position on the p side, and each output drops straight to its row on Metal3. The
first output reaches the second input on a Metal2 track below the drivers, the inner bits on the
tracks nearest the drivers, so no rising input crosses a track. The half step runs the other
way, from ``mute`` on the p side. The rppd lies on the axis under the capacitor, whose Metal5
bottom plate is ``vss`` and sits between the two IF lines at the same distance from each.

Extracted capacitance of the pairs, from the netlist of ``signoff run signoff/trim_dac.toml``
(2026-12-25, extracted layout):

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 16 18

   * - Pair
     - p (fF)
     - n (fF)
     - Mismatch (%)
     - Between them (fF)
   * - ``if_p``, ``if_n``
     - 19.84
     - 19.82
     - 0.06
     - 0.000
   * - cascode nodes, bits 0 to 4 and the half step
     - 0.53 to 3.05
     - 0.53 to 3.05
     - 0.00
     - 0.000
   * - cascode nodes, bit 5
     - 5.49
     - 5.49
     - 0.01
     - 0.000
   * - steering gates, bits 0 to 5
     - 4.75 to 5.22
     - 7.98 to 14.59
     - 51 to 95
     - 0.14 to 0.19

The steering gates differ by design: the n-side line also carries the track to the second
inverter and its input. The IF lines couple most to ``vss`` (13.3 fF each) and ``vb_dacc``
(2.5 fF each), the same on both sides.

Settling row
------------

The block's own row, ``dac_settling`` in ``signoff/trim_dac.toml``, bounds the settling of the
differential IF after the major-carry code change (011111 to 100000) to within half a step of its
final value at 20 ns, because the search decides one bit every 50 ns. The bench
``benches/trim_dac_settling.sp`` loads the DAC with the rest of the analog top (the core's loads,
the 10 kohm and 2 pF user loads, the idle comparator), with the RF and LO sources idle behind
50 ohm so the quad sits balanced, and drives the trim bits from the logic supply through 50 ohm
with 1 ns edges. It starts at the DC point of code 011111, changes to 100000 at 5 ns and to
100001 at 60 ns, and runs to 120 ns. ``benches/trim_dac_settling_post.py`` takes each code's
final value as the mean of its last 5 ns (refused if the IF still moves there by more than 2% of
a step), the step from the last two codes, and the settling time from the start of the carry
edge until the IF last leaves half a step of its final value.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 24

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Run
   * - Settling time (ns), at most 20
     - 1.73
     - 1.87
     - 4.36
     - ``signoff run signoff/trim_dac.toml``, 2026-12-25, extracted layout
   * - Step, code 32 to 33 (mV)
     - 2.00
     - 1.87
     - 1.98
     - the same run
   * - Carry step, code 31 to 32 (mV)
     - 1.99
     - 1.89
     - 1.99
     - the same run
   * - Settling time (ns)
     - 1.58
     - 1.52
     - 5.03
     - ``signoff sim signoff/trim_dac.toml dac_settling --schematic``, 2026-12-25, schematic
   * - Settling time (ns), earlier drawing with one finger a unit
     - 1.96
     - 2.08
     - 4.55
     - ``signoff run signoff/trim_dac.toml``, 2026-12-25, extracted layout of that drawing

The same run met the own layout rules: the farthest N+ active is 12.3 um from a tie (at most
20 um), and the least wide-metal space margin is 0.05 um, between the capacitor's bottom plate and
each IF line. The IF settles with the time constant of its loads, about 4 ns. At ff_hot the
p-side bits let go before bit 5 takes over, so the IF first moves away from its final value,
which makes that corner the slowest.

The wide fingers leave the DC point as it was. At code 011111 the IF nodes of the two drawings
differ by at most 42 uV at any corner. The lowest tail at ss_cold is still bit 0's, at 0.462 V,
and the wider switches hold the tails of bits 1 to 5 up to 48 mV higher there. At ff_hot, where
the headroom is larger, they sit up to 22 mV lower (0.593 V). These figures come from an
operating point of the settling testbench at each corner through ``signoff sim``, with each
drawing extracted (2026-12-25, deck not kept in the tree).

In the whole mixer
------------------

The models configuration (``signoff/orpine_mixer.toml``) simulates the DAC extracted from its
drawing through its ``[[cell]]`` layout key. The figures below are at tt, from ``signoff sim
signoff/orpine_mixer.toml conversion --corner tt`` and ``signoff sim signoff/orpine_mixer.toml
trim_search --corner tt --samples 2`` (2026-12-25, core, LO buffer and DAC extracted). The earlier
drawing, with one finger a unit in every pair and cascode, ran the same benches on the same day
from a copy of the configuration whose ``trim_dac`` cell points at that drawing and its netlist.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - Earlier drawing
     - Current drawing
     - Limit
   * - Conversion gain (dB)
     - 10.561
     - 10.561
     - at least 8
   * - Trim search, sample 1: offset before and after trim (mV)
     - -4.15, 0.12
     - -4.19, 0.15
     - after at most 6
   * - Trim search, sample 2: offset before and after trim (mV)
     - 0.00, -0.07
     - -0.05, -0.12
     - after at most 6
   * - Trim search: code, samples 1 and 2
     - 30, 32
     - 30, 32
     -
   * - Trim search: LSB (mV), samples 1 and 2
     - 2.009, 1.953
     - 2.008, 1.956
     -
   * - Trim search: DNL at the major carry (mV), samples 1 and 2
     - 0.053, 0.051
     - 0.155, 0.129
     -
   * - Trim search: comparator offset (mV), samples 1 and 2
     - -0.641, 0.171
     - 0.409, 0.686
     -

With the DAC schematic the conversion gain is 10.563 dB (the same command and day, from a copy of
the configuration without the ``trim_dac`` layout). The trim search ran with ``--samples 2``
(seeds 1 and 2), since ``signoff sim`` refuses ``--samples 1``. Extraction renumbers the devices,
so the mismatch draws of the DAC's units and of every block after the DAC in the netlist differ
between the two drawings. The comparator offset and the DNL at the major carry move for that
reason. Without mismatch the carry step and the ordinary step of the settling row differ by at
most 0.02 mV at any corner. Note that ``signoff sim`` reads the trimmed offsets of both drawings,
at most 0.15 mV, as too far under the 6 mV limit to be in mV, and so reports the row
``offset_trimmed_mismatch`` as not measured for these runs.

The supply rejection, noise and whole-circuit benches have not been run with the current
drawing. With the earlier drawing extracted they gave these figures, in runs that predate the
table above (``signoff sim signoff/orpine_mixer.toml BENCH --corner tt``, 2026-12-25, core
extracted, conversion gain 10.358 dB at the time):

.. list-table::
   :header-rows: 1
   :widths: 58 22 20

   * - Figure
     - Earlier drawing
     - Limit
   * - Supply rejection, worst of 20 samples (dB)
     - -41.26
     - at most -30
   * - Supply rejection from ``vdd_logic``, worst of 20 samples (dB)
     - -76.2
     -
   * - SSB noise figure (dB)
     - 13.741
     - at most 14 (stretch)
   * - Whole circuit: gain, offset before and after calibration (dB, mV, mV)
     - 10.40, 0.69, 0.70
     - gain at least 8, offset after at most 6
   * - Whole circuit: calibration time (us), code, supply current (mA)
     - 0.562, 32, 8.35
     - at most 1.5 us, at most 10 mA
   * - Whole circuit at 3.6 V: highest npn Vce (V)
     - 1.017
     - at most 1.5

Simulation cost
~~~~~~~~~~~~~~~

The extracted DAC has 137 devices against 123 in the schematic. The difference is the ten
dummies of the unit array, which LVS drops, and the second finger of each bit-5 device. The
earlier drawing extracted to 361 devices, one for each drawn finger. Two runs side by side on the
shared machine, each the conversion bench at tt with ``rusage all`` added in a copy of the deck
(2026-12-25), gave these times:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - DAC in the conversion bench
     - Circuit equations
     - ngspice time (s)
     - Run beside it
   * - current drawing, extracted
     - 4317
     - 245
     - earlier drawing
   * - earlier drawing, extracted
     - 5439
     - 415
     - current drawing
   * - current drawing, extracted
     - 4317
     - 218
     - DAC schematic
   * - schematic
     - 4226
     - 228
     - current drawing

Every run took the same 15008 time points and 51500 iterations to within 0.02%, so the time
follows the devices and equations alone. The current drawing costs what the schematic costs, and
about 40% less than the earlier drawing. The trim search, its two samples side by side, took
545 s of CPU in all with the current drawing and 772 s with the earlier one, for 4209 and 5331
circuit equations (run one after the other with ``rusage all`` added to a copy of its deck,
2026-12-25, other jobs on the machine). The plain runs behind the first table took 4 min 16 s
(conversion) and 6 min 0 s (trim search) of wall time with the current drawing.

Not covered
-----------

- The crossings run the trim search (Crossings, section Results), but their record keeps the
  offsets alone, so the step at the rsil crossings is printed and not recorded.
- The supply rejection, noise and whole-circuit benches have no run with the current drawing.
- The settling row changes one code pair. The other decisions of the search move fewer units.
