Trim DAC and comparator
=======================

The trim DAC and the comparator close the offset loop at power-up. The comparator watches the
two IF nodes, the calibration logic runs a successive-approximation search on its decisions, and
the DAC then holds a differential current in the IF loads that cancels the offset. Both blocks
are hand-written subcircuits (``circuit/trim_dac.spice`` and ``circuit/comparator.spice``). They
use kit stdcells, so a deck that includes them must also include the kit's
``sg13g2_stdcell.spice``.

Every figure in this note comes from schematic simulation in ngspice with the kit models, with
junction areas on every MOS and no estimated wire loads. The corners are those of the
specification table: tt (3.3 V, 27 C, vdd_logic 1.2 V), ss_cold (mos ss, res, cap and hbt wcs,
3.0 V, -40 C, vdd_logic 1.08 V) and ff_hot (mos ff, res, cap and hbt bcs, 3.6 V, 85 C,
vdd_logic 1.32 V). Mismatch figures come from the sign-off's fixed-seed samples, so sample N sees
the same draw at every corner. The step's spread over the corners, the pair's offset sigma and
the bias voltages in the table below come from block testbenches of the first cut (ideal bias
currents, schematic, the three corners), which are not kept in the tree. The trim-search table
comes from the CI run of ``signoff run``.

Trim DAC
--------

The DAC steers 63 unit currents of 0.73 uA and one half-unit current between ``if_p`` and
``if_n``. Bit k has 2^k unit sources (long sg13_hv nmos, 1/10 um, gate ``vb_dac``) on one tail,
an sg13_lv nmos steering pair of 2^k times 0.5 um, and one sg13_hv nmos cascode of 2^k times 1 um
per side (gate ``vb_dacc``), with the fingers of the drawing (Trim DAC, section Sizing). The
cascodes take the whole IF swing, so no lv device sees more than 1.2 V. Since the DAC is drawn,
each unit source is an instance of its own, one for each cell of the drawn array, so the kit
draws its mismatch for each drawn unit (Trim DAC, section Sizing).
An earlier netlist held each bit's sources as one device of 2^k fingers, which has the same
spread, because the kit draws MOS threshold and mobility mismatch as sigma/sqrt(w l).

When ``trimK`` is high, the 2^k cells of bit k pull on ``if_p``. When it is low, they pull on
``if_n``. The differential offset that the DAC adds is therefore about (63 - 2 code) x 0.87 mV,
and one code step moves it by 1.74 mV (1.35 kohm loads). The half-unit cell (two unit sources in series) sits on
``if_n`` while ``mute`` is high and moves to ``if_p`` when ``mute`` falls. This shifts the
residue by half a step after the search, so the sign-only search rounds instead of truncating.

The steering gates are driven by kit inverters that run from ``vdd_logic`` through a 50 ns RC
(25 kohm rppd, 2 pF cmim). Without this filter, ripple on ``vdd_logic`` reaches the IF through
the channel charge of the conducting switches. The RC is short enough for the gates to be up
within 150 ns of power-up.

The step tracks the load and not the unit current. The unit current is a fixed ratio of the
``vb_dac`` reference, so the step is 2 x 0.73 uA x (R_L || 10 kohm) and follows rsil through R_L,
diluted by the fixed 10 kohm user load. It is 9% small at ss_cold and 1.5% large at ff_hot.

The ``vcc`` port has no connection inside the block. The DAC draws its 46 uA from the IF nodes
and nothing from ``vcc``.

.. list-table:: Trim DAC ports
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ``if_p``, ``if_n``
     - output
     - IF nodes, current sinks through the cascodes
   * - ``trim0`` to ``trim5``
     - input
     - code, ``trim5`` is the MSB, 1 pulls on ``if_p``
   * - ``mute``
     - input
     - 1 puts the half step on ``if_n`` (during the search), 0 on ``if_p``
   * - ``vb_dac``, ``vb_dacc``
     - input
     - unit source and cascode gate bias
   * - ``vdd_logic``, ``vcc``, ``vss``
     - supply
     - ``vcc`` is not used inside

Comparator
----------

The preamplifier is an npn13G2 pair of 64 repeated Nx = 1 instances per side, with its bases on
``in_p`` and ``in_n`` and a 0.2 mA sg13_hv nmos tail (gate ``vb_cmp``, one sixth of the core's
tail). Each collector has a 5 kohm load built from four core load segments (rsil, w = 1 um) and
is folded into the logic domain by a wide sg13_hv pmos common-gate device (gate ``vb_cmpc``). The
pmos drain feeds a 6.5 kohm rppd to ``vss`` with 0.5 pF across it, which sets the latch input
near 0.65 V. The collector carries 0.1 mA of pair current and 0.1 mA of fold current.

The collector voltage is set by ``vb_cmpc`` plus one pmos Vsg. Because ``vb_cmpc`` hangs from
``vcc`` through a string of the same rsil, the collector drop is a fixed current times rsil and
follows the IF drop over process, temperature and supply. That keeps the pair's Vce and Vbc in
range at every corner.

The latch is an sg13_lv StrongARM at ``vdd_logic``, clocked by ``clk`` AND ``en``. Its two
outputs go through identical buffers into a NAND hold latch. ``out`` goes high when
V(``in_p``) > V(``in_n``) at the rising edge of ``clk`` and holds while ``clk`` is low. While
``en`` is low the clock is gated off, the hold latch is cleared and ``out`` is low, and the
logic domain draws only leakage. The preamplifier and fold stage stay biased whatever ``en`` is,
because an unbiased pair would let its collectors rise to ``vcc`` and push Vce past 1.5 V.

The npn13G2 instances have self-heating turned off (``selft=0``). Each dissipates about 1 uW,
under 0.02 K, and the thermal node stopped the operating point from converging under mismatch.

.. list-table:: Comparator ports
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ``in_p``, ``in_n``
     - input
     - IF nodes, DC coupled, 1.8 to 2.7 V common mode
   * - ``clk``
     - input
     - decision on the rising edge, at least 25 ns high and 25 ns low
   * - ``en``
     - input
     - 1 enables the latch, 0 clears ``out``
   * - ``out``
     - output
     - 1 when ``in_p`` is higher, drives one sg13g2_buf_1
   * - ``vb_cmp``, ``vb_cmpc``
     - input
     - tail and fold gate bias
   * - ``vcc``, ``vdd_logic``, ``vss``
     - supply
     - 

Bias voltages
-------------

Each bias is defined as the gate of a diode-connected device (or stack) carrying a stated
current. The block benches make them exactly so, with an ideal current. The DAC biases carry
more current than the DAC needs, because ``vb_dac`` is loaded by 3.3 pF of source gates and
must settle within about 150 ns of power-up.

.. list-table:: Bias definitions
   :header-rows: 1

   * - Net
     - Definition
     - Current
     - tt / ss_cold / ff_hot (V)
   * - ``vb_dac``
     - gate and drain of a diode-connected sg13_hv_nmos W = 32 um, L = 10 um, ng = 32
       (32 unit sources), source and bulk at ``vss``
     - 23.36 uA into the drain
     - 1.004 / 1.079 / 0.931
   * - ``vb_dacc``
     - top gate and drain of two diode-connected sg13_hv_nmos in series, each W = 16 um,
       L = 1 um, ng = 16, lower source and both bulks at ``vss``
     - 11.68 uA into the top drain
     - 1.543 / 1.705 / 1.362
   * - ``vb_cmp``
     - gate and drain of a diode-connected sg13_hv_nmos W = 5 um, L = 2 um, ng = 1, source and
       bulk at ``vss``
     - 50 uA into the drain
     - 1.233 / 1.275 / 1.190
   * - ``vb_cmpc``
     - gate and drain of a diode-connected sg13_hv_pmos W = 30 um, L = 0.4 um, ng = 6, source
       and bulk (own n-well) at the foot of 16 rsil segments (w = 1 um, l = 181 um each,
       20 kohm at tt) in series from ``vcc``
     - 50 uA out of the drain to ``vss``
     - 1.519 / 1.197 / 1.923

Results
-------

Trim search at tt, 12 mismatch samples, schematic, from the CI run of ``signoff run
signoff/orpine_mixer.toml`` on a clean clone (sample standard deviation), made with the loads
at 1.25 kohm, before the change of the design notes (section Stretch gain), which makes the
step about 7% larger:

.. list-table:: Trim search at tt
   :header-rows: 1

   * - Figure
     - Lowest
     - Highest
     - Sigma
   * - comparator offset (mV)
     - -0.66
     - 0.90
     - 0.38
   * - DAC step, LSB (mV)
     - 1.78
     - 1.91
     - 0.045
   * - DNL at the major carry, code 31 to 32 (mV)
     - -0.20
     - 0.32
     - 0.14
   * - chosen code
     - 29
     - 32
     - 1.2
   * - offset before trim, magnitude (mV)
     - 0.24
     - 6.15
     - 2.14
   * - offset after trim, magnitude (mV)
     - 0.04
     - 2.70
     - 0.74

The worst trimmed sample (sample 10, 2.70 mV) is larger than half a step plus the comparator
offset. Its IF offset moves by several millivolts when the LO starts, and the search sees that
shift only as the bench adds it, so the figure holds the bench's approximation as well as the
loop's error. The ``whole`` bench, in which the logic runs the search on the running circuit, is
the measurement that the row ``offset_trimmed`` judges.

Benches
-------

- ``trim_search`` (a command bench, ``benches/trim_search.py``) bisects the comparator's trip
  point with a bench current between the IF nodes, runs the six-step search at the DC point with
  the LO offset added, and then a transient at the chosen code, unmuted with the LO running. It
  prints the comparator offset, the DAC step, the DNL at the major carry and the offsets before
  and after trim.
- ``whole`` runs both blocks inside the whole circuit with the logic, and prints the highest
  npn Vce, the comparator's preamplifier included.

Design problems met
-------------------

- The thermal node of each npn13G2 stalled the operating point under mismatch. Self-heating is
  off in the comparator's pair, whose devices dissipate about 1 uW each.
- Ripple on ``vdd_logic`` reached the IF through the channel charge of the steering switches.
  The drivers run from a 50 ns RC.
- An unbiased preamplifier lets its collectors rise to ``vcc``. The preamplifier stays biased,
  and ``en`` gates the latch alone.
- The first cut held 63 separate unit cells (source, pair and cascodes each), and a trim search
  took about 6 minutes a sample. Only the unit sources are separate instances now, and a sample
  takes about 100 s of CPU at tt with the DAC schematic and 250 s with it extracted.

Not covered
-----------

- The comparator's decision time, hysteresis and kickback have no bench of their own yet; the
  logic allows 25 ns a decision, and the ``whole`` bench shows only that the search ends.
- This note tabulates tt alone. The same CI run gives an offset after trim of at most 3.25 mV
  at ss_cold and 3.40 mV at ff_hot, and a comparator offset of -0.81 to 1.08 mV over all 36
  samples.
- The DAC step at the rsil crossings (0.68 and 1.35 times nominal) has not been run.
