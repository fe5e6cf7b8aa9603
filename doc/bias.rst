Bias
====

The bias block (``circuit/bias.spice``, drawn by ``layout/bias.py``) makes the bias of every other
block from the 50 uA reference current that the testbench feeds into ``iref``. A cascoded pair of
sg13_hv nmos diodes takes the reference, and nmos copies of the lower diode, each with its own
cascode, sink the currents that the block needs. Two filtered copies of the diode voltage feed
the core's tail (``vb_tail``) and the LO followers' sinks (``vb_ef``). A replica of the IF load
sets the quad bases (``vb_lo``), a quad emitter replica and a divider below it set the
transconductor bases (``vb_rf``), and a pmos mirror sources the currents of the trim DAC's gates
(``vb_dac``, ``vb_dacc``) and of the comparator's tail and fold gates (``vb_cmp``, ``vb_cmpc``).

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 14 10 12 64

   * - Port
     - Edge
     - Layer
     - Description
   * - ``iref``
     - left
     - Metal3
     - Reference current in, 50 uA from ``vcc``, at 83.0 um
   * - ``vb_ef``
     - right
     - Metal4
     - Gate of the LO followers' sinks, at 22.0 um
   * - ``vb_lo``
     - right
     - Metal4
     - DC of the quad bases, the load replica's end, at 53.0 um
   * - ``vb_tail``
     - right
     - Metal4
     - Gate of the core's tail, at 100.0 um
   * - ``vb_rf``
     - right
     - Metal4
     - Transconductor bases, at 143.0 um
   * - ``vb_dac``
     - right
     - Metal4
     - Gate of the trim DAC's sources, at 279.9 um
   * - ``vb_dacc``
     - right
     - Metal4
     - Gate of the trim DAC's cascodes, at 299.5 um
   * - ``vb_cmp``
     - right
     - Metal4
     - Gate of the comparator's tail, at 319.4 um
   * - ``vb_cmpc``
     - right
     - Metal4
     - Gate of the comparator's fold devices, at 351.9 um
   * - ``vcc``
     - top
     - Metal4
     - Rail along the top edge and down a spine beside the left edge
   * - ``vss``
     - bottom
     - Metal1
     - Substrate tie row along the bottom edge and a tie strip up the left edge

The heights are from the block's bottom edge. The outputs are ordered from the bottom as the
blocks they feed are stacked in the analog top: the LO buffer, the core, the trim DAC and the
comparator. Place the block to the left of the core, and you can run each output straight
across to its block. The DAC and comparator pins stand high in the block for that reason.

Circuit and sizing
------------------

The lower reference diode (``xmr``, 10/1 um at 50 uA) sets every mirror gate (``ref_mid``), and
the upper one (``xmr_c``) sets the cascode gates, so a cascoded copy runs at the reference's own
drain voltage. The core's tail (240/1 um) and each follower sink (520/1 um) are 24 and 52 copies
of the same 10/1 um unit in their own blocks.

.. list-table::
   :header-rows: 1
   :widths: 18 26 56

   * - Devices
     - Size
     - Reason
   * - ``xmr``, ``xmr_c``
     - sg13_hv nmos 10/1 um
     - Reference unit at 50 uA, the unit of every nmos copy
   * - ``xrf_tail``, ``xcd_tail``
     - rppd 0.5 by 9.46 um, cmim 36.5 um square
     - 5 kohm and 2 pF on ``vb_tail``, 10 ns, so that the tail settles with the gm bases at
       power-up
   * - ``xrf_ef``, ``xcd_ef``
     - rppd 0.5 by 9.65 um, cmim 36.5 um square
     - 5 kohm and 2 pF on ``vb_ef``, which keep the LO kicked back through the sinks' Cgd off
       the reference and let the sinks' 5.2 mA settle within the row
   * - ``xrr_1`` to ``xrr_10``
     - rsil 1 by 39.06 um, ten in series
     - Two of the core's loads, carrying half of one IF node's current, so ``vb_lo`` copies the IF
       DC over rsil corners and supply
   * - ``xrallow``, ``xcd_lo``
     - rppd 0.5 by 38.6 um, cmim 36.5 um square
     - 20 kohm for half of the 10 kohm user load, and the decoupling of ``vb_lo``
   * - ``xqr1`` to ``xqr6``
     - npn13G2, Nx = 10
     - One quad transistor at its balanced current, which puts ``rep_e`` where the quad
       emitters sit
   * - ``xmrep1`` to ``xmrep6``, ``xmrep_c1`` to ``xmrep_c6``
     - sg13_hv nmos 10.4/1 um, six and six
     - 6.24 units for 312 uA, half of the 0.6 mA pair current and the DAC's share
   * - ``xrd_a``, ``xrd_b``, ``xcd_rf``
     - rppd 0.5 by 11.4 and 6.05 um, cmim 44.7 um square to ``vcc``
     - 9 kohm divider that puts the gm bases 0.65 Vbe below ``vb_lo``, with 3 pF to ``vcc``
       so that the supply ramp itself charges the RF coupling caps
   * - ``xmps``, ``xmps_c``, ``xmpd``
     - nmos 10/1 um, pmos 10/2 um
     - 50 uA into the pmos diode that sets ``pref``
   * - ``xmpo_cmp``, ``xmd_cmp``, ``xcd_cmp``
     - pmos 2/2 um, nmos 1/2 um, cmim 25.8 um square
     - 10 uA into a diode at the comparator tail's current density
   * - ``xmpo_dac1`` to ``xmpo_dac8``, ``xmd_dac1`` to ``xmd_dac8``
     - pmos 0.58/2 um units, nmos 4/10 um in four fingers
     - 32 DAC units at about 0.73 uA each, 23 uA, which charge the DAC's gates about 150 ns
       after the ramp
   * - ``xmpo_dacc``, ``xmd_dacc_hi``, ``xmd_dacc_lo``
     - pmos 0.58/2 um, nmos 4/1 um in four fingers, two stacked
     - Four DAC cascode units at the DAC unit current
   * - ``xrc_1`` to ``xrc_16``, ``xmpd_cmpc``, ``xms_cmpc``, ``xms_cmpc_c``
     - rsil 1 by 181 um, pmos 30/0.4 um, nmos 10/1 um
     - A pmos diode at 50 uA hung from four comparator loads, so the fold devices keep their
       headroom as rsil and the supply move

The short filters, the 9 kohm divider and the 32 DAC units all serve the power-up, where every
bias must follow the supply ramp closely: a slow ``vb_rf`` or ``vb_tail`` drove the
transconductor's Vce over the limit, and a slow ``vb_dac`` moved an early calibration by one code
(notes *Bias: transconductor Vce over the limit after the supply ramp*, *Core: power-up kick
through the RF coupling caps at ss_cold* and *Bias: calibration enabled at the end of the ramp
ended one code away*).

Four changes came with the drawing. The replica sink is six 10.4/1 um units instead of one
six-finger device, and the DAC gate diode is eight four-finger rows instead of one 32-finger
device, with the same total width. The comparator fold string is sixteen 181 um segments, the
comparator load's own unit, instead of four 724 um ones, so the schematic carries the heads of
every drawn segment and ``vb_cmpc`` reads 5.4 mV lower at tt on the schematic. The DAC source and
cascode source units are 0.58 um wide instead of 0.584 um, because the kit's PCell draws widths
on a 10 nm grid, which gives 0.7% less DAC current and lowers ``vb_dac`` by 1.3 mV at tt on the
schematic (note *DAC source unit off the PCell's width grid*). These figures come from the
schematic's operating point in a scratch testbench of ``mixer_analog`` and from the settling
bench's final values, both run with ``signoff sim`` on 2026-12-25. A pmos diode of five 2/2 um units was tried and dropped,
because it moved ``vb_dac`` by 8.5 mV and ``vb_cmp`` by 12 mV (note *Pmos diode in units moved
the DAC and comparator gates*).

Drawing and matching
--------------------

.. image:: bias_layout.png
   :width: 60%

The block is 104.0 by 355.1 um (36926 um2). The devices stand in a left column and the
decoupling caps in a right column, each cap beside its output pin. From the bottom of the left
column up:

* The load replica: its ten 1 by 39.06 um rsil segments stand upright in a row, as the core's
  loads do, between a dummy segment at each end whose heads are tied to a substrate tie beside
  it. Adjacent heads are strapped on Metal1, alternately at the bottom and the top.
* The quad replica: six npn13G2 of Nx = 10 in one column, drawn as one column of the core's quad
  array, with tie rows below, through the middle and above, and a tie strip on each side.
  Collectors and bases meet on two Metal3 buses that rise to the ``vb_lo`` line, the emitters on
  a third bus that rises as ``rep_e``.
* The reference array: the mirror row and its cascode row, eleven units each, in the order
  dummy, three replica units, the pmos mirror's copy, the reference diode, the fold gate's copy,
  three replica units, dummy. Every copy shares the diode's centroid. The replica units are
  0.4 um taller, and every unit's top is level, so the gate lines run straight. Tie rows lie
  below the array and between the rows, with tie strips at both ends. The ``vb_ef`` and
  ``vb_tail`` filters and the ``vb_rf`` divider stand to the right of the array.
* The pmos mirror: one row in one well, with the 10/2 um diode in the middle, four DAC source
  units on each side, the DAC cascode source and the comparator tail source at the two ends,
  and a dummy unit beyond each.
* The DAC gate diode, eight rows each over its own tie row, then the DAC cascode diodes and the
  comparator tail diode in one row.
* The fold gate string: sixteen 181 um segments in a row between two dummies, from ``vcc`` at
  the first segment's top to the pmos fold diode, which stands in a well of its own above the
  last segment.

Vertical runs are on Metal4 and horizontal runs on Metal3. Each output leaves on Metal4 under its
cap, and the cap's top plate reaches the pin through a TopMetal1 strap and a via stack at the
right edge. The bottom plates of the caps on ``vss`` join on Metal5 down to the bottom tie row,
and those of the two small caps reach a tie strip beside them. ``rep_mid``, the node between the
fifth and sixth load replica segments, carries a Metal1 label, so that extraction keeps its name
(note *Replica midpoint merged away by extraction*). Every N+ area lies within 12.2 um of a
substrate tie.

The extracted capacitance of each output, from the netlist of ``signoff run signoff/bias.toml``
(2026-12-25, extracted layout):

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 56

   * - Net
     - Total
     - To ``vss``
     - Largest coupling
   * - ``vb_ef``
     - 23.3 fF
     - 19.6 fF
     - 2.8 fF to ``vb_lo``
   * - ``vb_lo``
     - 62.5 fF
     - 34.2 fF
     - 23.2 fF to ``rep_e``, along the replica's buses
   * - ``vb_tail``
     - 23.2 fF
     - 18.2 fF
     - 2.2 fF to ``vb_rf``
   * - ``vb_rf``
     - 28.1 fF
     - 12.7 fF
     - 11.6 fF to ``vcc``
   * - ``vb_dac``
     - 178.0 fF
     - 155.4 fF
     - 10.6 fF to ``vb_dacc``
   * - ``vb_dacc``
     - 34.6 fF
     - 11.7 fF
     - 10.6 fF to ``vb_dac``
   * - ``vb_cmp``
     - 36.9 fF
     - 25.8 fF
     - 9.0 fF to ``vb_dacc``
   * - ``vb_cmpc``
     - 31.7 fF
     - 16.8 fF
     - 5.1 fF to ``cmpc_src``

Own row
-------

``signoff/bias.toml`` lists the bias alone, so its bench drives the extracted bias into the
schematic core, LO buffer, trim DAC and comparator. The bench (``benches/bias_settling.sp``)
simulates the whole of ``mixer_analog``: ``vcc`` and ``vdd_logic`` ramp from 0 over 100 ns, the
reference current ramps with them as in the whole-circuit testbench, the trim is at mid-scale with
its high bit following ``vdd_logic`` through 50 ohm, the mute and the comparator are off, the RF
and LO inputs are idle behind 50 ohm, and the IF is loaded with 10 kohm and 2 pF a side. It runs
1.1 us in about 5 s.

The post script (``benches/bias_settling_post.py``) reads ``vb_tail``, ``vb_ef``, ``vb_dac`` and
``vb_lo``. It takes each final value as the mean over the last 200 ns and fails the run unless the
two halves of that stretch agree to 0.1%. A net's settling time is the time, from the end of the
ramp, after which it stays within 1% of its final value. The script prints each net's final value
and settling time and ``settling_us``, the worst of the four, which the row holds to at most
0.4 us at every corner. You can run the bench at one corner with ``signoff sim
signoff/bias.toml bias_settling --corner tt``, and add ``--schematic`` to simulate the netlist.

The LO was left idle after a run at tt with it running (300 mV peak differential from 100 ohm,
schematic bias, ``signoff sim`` of a copy of the bench, 2026-12-25, 397 s). Against the idle LO,
that run read the same final values to 0.01 mV, a ``vb_ef`` settling time 1.2 ns longer (219.1
against 217.8 ns), and the same worst figure to 0.1 ns. The followers' kickback left 0.31 mV
peak to peak on ``vb_ef`` in the final stretch, against a band of 9.3 mV.

.. list-table::
   :header-rows: 1
   :widths: 28 14 14 14 30

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Limit
   * - ``settling_us``
     - 0.292
     - 0.315
     - 0.285
     - at most 0.4 us
   * - ``vb_tail_settling_us``
     - 0.201
     - 0.215
     - 0.189
     - printed
   * - ``vb_ef_settling_us``
     - 0.220
     - 0.237
     - 0.205
     - printed
   * - ``vb_dac_settling_us``
     - 0.291
     - 0.299
     - 0.285
     - printed
   * - ``vb_lo_settling_us``
     - 0.292
     - 0.315
     - 0.257
     - printed

These figures come from ``signoff run signoff/bias.toml`` (2026-12-25, extracted layout), which
ended SIGNOFF PASS with DRC clean, LVS matched, a tie distance of 12.2 um and a wide-metal space
margin of 0.21 um. On the schematic the worst figures were 0.290, 0.313 and 0.277 us
(``signoff sim signoff/bias.toml bias_settling --corner tt,ss_cold,ff_hot --schematic``,
2026-12-25), so the drawing adds 1 to 8 ns.

Every one of the four nets waits on ``ref_mid``. The reference ramps with the supply, and at the
end of the ramp its 50 uA is still charging the gates and filter caps behind ``ref_mid``. In the
extracted run at tt, ``vb_tail`` stood at 0.50 V at the end of the ramp against its final
0.93 V. ``vb_lo`` settles last at tt and
ss_cold, because the replica sink that sets its drop is a copy of ``ref_mid``, and ``vb_dac``
last at ff_hot, because the pmos mirror feeds it through a second copy.

In the models configuration
---------------------------

``signoff/orpine_mixer.toml`` simulates the bias extracted. Each bench below ran at tt with
``signoff sim signoff/orpine_mixer.toml BENCH --corner tt`` on 2026-12-25, first with the bias
schematic and then with its layout key, and the core and LO buffer extracted in both.

The first table holds the runs without mismatch (``--samples 0`` for the trim search and the
supply rejection; the conversion bench draws none).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Bias schematic
     - Bias extracted
     - Row
   * - ``conversion.gain_db``
     - 10.5633
     - 10.5633
     - at least 8 dB
   * - ``conversion.v_lo_mv``
     - 226.005
     - 226.005
     - printed
   * - ``conversion.supply_current_ma``
     - 8.341
     - 8.341
     - printed
   * - ``trim_search.offset_untrimmed_mv``
     - 0.672
     - 0.672
     - printed
   * - ``trim_search.offset_trimmed_mv``
     - 0.605
     - 0.605
     - at most 6 mV
   * - ``trim_search.lsb_mv``
     - 1.983
     - 1.983
     - printed
   * - ``psrr.supply_gain_db``
     - -78.92
     - -78.52
     - at most -30 dB
   * - ``psrr.path_core_db``
     - -95.70
     - -95.60
     - printed
   * - ``psrr.path_bias_db``
     - -89.54
     - -88.73
     - printed
   * - ``psrr.path_lo_buffer_db``
     - -81.96
     - -82.06
     - printed
   * - ``psrr.path_trim_dac_db``
     - -400
     - -400
     - printed
   * - ``psrr.path_comparator_db``
     - -98.50
     - -98.50
     - printed

The second table holds the runs with mismatch: two samples of the trim search (``--samples 2``,
since ``signoff sim`` takes no sample count of 1) and the supply rejection's 20 samples, whose
worst sample is shown with the path of each block's supply at its worst frequency.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Bias schematic
     - Bias extracted
     - Row
   * - trim search, sample 1: offset before and after trim (mV), code
     - 2.548, 0.442, 33
     - 0.384, 0.438, 32
     - after trim at most 6 mV
   * - trim search, sample 2: offset before and after trim (mV), code
     - 2.016, 0.017, 33
     - 1.048, 1.065, 32
     - after trim at most 6 mV
   * - ``psrr.supply_gain_db``, worst sample
     - -37.22 (sample 18)
     - -40.15 (sample 7)
     - at most -30 dB
   * - ``path_core_db``, ``path_bias_db``, ``path_lo_buffer_db`` at that sample
     - -60.47, -45.54, -40.91
     - -60.54, -46.99, -45.85
     - printed
   * - ``path_trim_dac_db``, ``path_comparator_db`` at that sample
     - -400, -59.68
     - -400, -63.08
     - printed

Without mismatch the extracted bias changes nothing that the benches read but the supply
rejection, by 0.4 dB, with the bias path itself 0.8 dB higher. The extracted wiring couples
``vb_rf``, ``pref`` and ``vb_dac`` to ``vcc`` by 7 to 12 fF each. The samples
do not compare one to one: the extracted netlist holds the bias devices in another order, with
its dummies, so ngspice draws another mismatch for every instance of a sample. Every sample meets
its rows in both. ``path_trim_dac_db`` reads the -400 dB floor in every run, because the trim
DAC's netlist uses its ``vcc`` pin for nothing.

The whole-circuit bench ran once in each view at tt (``signoff sim signoff/orpine_mixer.toml
whole --corner tt``, 2026-12-25, 17 and 19 minutes for its two runs side by side), with the
supply-current settling that it prints:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Bias schematic
     - Bias extracted
     - Row
   * - ``whole.gain_db``
     - 10.603
     - 10.603
     - at least 8 dB
   * - ``whole.offset_untrimmed_mv``, ``whole.offset_trimmed_mv``
     - 0.697, 0.706
     - 0.697, 0.706
     - after trim at most 6 mV
   * - ``whole.cal_time_us``
     - 0.562
     - 0.562
     - at most 1.5 us
   * - ``whole.supply_current_ma``
     - 8.343
     - 8.343
     - at most 10 mA
   * - ``whole.powerup_settling_us``
     - 0.317
     - 0.319
     - printed
   * - ``whole.vce_max_v`` at 3.6 V
     - 1.086
     - 1.088
     - at most 1.5 V

The calibration kept the mid-scale code, since the 0.7 mV offset lies within half a step.
