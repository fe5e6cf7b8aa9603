LO buffer
=========

The LO buffer (``circuit/lo_buffer.spice``, drawn by ``layout/lo_buffer.py``) takes the LO input
(2.44 GHz, 300 mV peak differential EMF from 100 ohm) to the bases of the switching quad. Each
side is an emitter follower: a 1 pF cap couples the pin to the follower base, which sits near
``vcc`` through 3 kohm, two npn13G2 devices follow it, a 2.6 mA nmos sink holds their emitters,
and a 3 pF cap passes the LO to the quad base, whose DC comes from ``vb_lo`` through 2 kohm.
The follower gives the quad a low source impedance on both edges, so the quad's Cje and Cbc
currents do not slow the LO where it switches.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 18 14 14 54

   * - Port
     - Edge
     - Layer
     - Description
   * - ``lo_in_p``, ``lo_in_n``
     - bottom
     - TopMetal1
     - LO input, at the top plate of each input cap, 29.8 um apart about the axis
   * - ``lo_p``, ``lo_n``
     - top
     - Metal5
     - LO to the quad bases, at the bottom plate of each output cap, 5 um apart about the axis
   * - ``vb_ef``
     - left
     - Metal2
     - Gate bias of both sinks, 52 units of the bias reference
   * - ``vb_lo``
     - left
     - Metal4
     - DC of the quad bases, the load replica of the bias block
   * - ``vcc``
     - left
     - Metal4
     - Rail across the block at mid height, collectors and base resistors
   * - ``vss``
     - left
     - Metal1
     - Substrate tie row along the bottom edge, joined to the tie strips at both side edges

Sizing
------

.. list-table::
   :header-rows: 1
   :widths: 16 30 54

   * - Devices
     - Size
     - Reason
   * - ``xci_p``, ``xci_n``
     - cmim 25.8 by 25.8 um, 1 pF
     - 65 ohm at 2.44 GHz, small against the follower's input of several kohm
   * - ``xrbf_p``, ``xrbf_n``
     - rppd 0.5 by 5.57 um, 3 kohm
     - Holds the follower bases about 8 mV below ``vcc``, so the follower Vce is one Vbe
   * - ``xqf_p1`` to ``xqf_n2``
     - npn13G2, Nx = 10, two a side
     - 1.3 mA each, below the onset of Kirk-effect fall-off at 85 C with the LO swing
   * - ``xsk_p``, ``xsk_n``
     - sg13_hv_nmos 520/1 um in 52 fingers
     - 52 units of the bias reference (10/1 um at 50 uA) for 2.6 mA. Each sink carries the Cje
       and Cbc current of the two quad transistors that its side turns off (1.8 mA peak at tt,
       2.1 mA at ss_cold), so the followers never cut off.
   * - ``xcq_p``, ``xcq_n``
     - cmim 44.7 by 44.7 um, 3 pF
     - Large against the 0.4 pF of quad input, so that little LO is lost in the divider
   * - ``xrq_p``, ``xrq_n``
     - rppd 0.5 by 3.62 um, 2 kohm
     - Returns each quad base to ``vb_lo`` with a corner of 27 MHz against the 3 pF cap

No size changed for the drawing. Each sink stays one 52-finger device, which is drawn upright,
and the estimated wire loads and their ``wires`` parameter are gone, since extraction now gives
the wiring.

Drawing and matching
--------------------

.. image:: lo_buffer_layout.png
   :width: 60%

The block is 127.4 by 104.0 um (13250 um2). The p side is drawn left of the vertical axis and
the n side is its mirror image, so the two outputs see the same wiring: the followers, sinks,
input and output caps and both resistors of one side are placed by the same code and mirrored
about the axis. The only shapes that cross the axis are the ``vss`` tie row, the ``vb_ef``
line, the ``vcc`` rail and the ``vb_lo`` line, and each spans the whole width.

From the bottom edge up, each side holds the input cap with its pin strap, the base line on
Metal3, the two followers in two rows with the base resistor beside them, the ``vcc`` and
``vb_lo`` lines, and the output cap with the return resistor at its inner lower corner. Each
sink is a column of its 52 fingers along the block's outer edge, with its sources strapped to
a tie strip along the edge over the whole column and its drain strap doubled on Metal3. The
follower emitters run out on Metal2 straight to that drain strap, and the output cap's top plate
reaches it through a via stack from TopMetal1 to Metal3 below the cap. Every N+ area lies within
11.6 um of a substrate tie.

The extracted net capacitance of each differential pair, from the netlist of
``signoff run signoff/lo_buffer.toml`` (2026-12-25, extracted layout), is equal on both sides:

.. list-table::
   :header-rows: 1
   :widths: 20 14 14 52

   * - Pair
     - Each net
     - Between the two
     - Largest parts of each net
   * - ``ef_p``, ``ef_n``
     - 72.2 fF
     - 1.8 fF
     - 31.7 fF to ``vss`` and 23.5 fF to ``vb_ef``, mostly in the sink column
   * - ``lo_p``, ``lo_n``
     - 24.4 fF
     - 1.4 fF
     - 19.2 fF to ``vss`` from the output caps' bottom plates
   * - ``fb_p``, ``fb_n``
     - 20.8 fF
     - 0.5 fF
     - 12.3 fF to ``vss``
   * - ``lo_in_p``, ``lo_in_n``
     - 6.2 fF
     - 0.8 fF
     - 3.2 fF to ``vss``

Own row
-------

``signoff/lo_buffer.toml`` lists the LO buffer alone, so its bench drives the extracted buffer
into the schematic core, bias, trim DAC and comparator. The bench
(``benches/lo_buffer_amplitude.sp``) runs 5.5 ns of the LO alone, with the RF pins idle behind
50 ohm, the IF loaded with 10 kohm and 2 pF a side, the trim at mid-scale and the mute and
comparator off. It reads the 2.44 GHz tone at the quad bases over ten whole LO periods from
1.4 ns, differentially and on each side to ground. A copy of the bench run to 60.5 ns at tt on
the schematic read 233.88 mV over twenty periods from 20 ns and 233.89 mV from 52 ns, against
233.96 mV from the short window, so the short window has settled.

.. list-table::
   :header-rows: 1
   :widths: 24 14 14 14 34

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Limit
   * - ``lo_amplitude_mv``
     - 232.70
     - 233.11
     - 232.37
     - at least 200 mV
   * - ``lo_p_amplitude_mv``
     - 116.19
     - 116.38
     - 116.05
     - printed
   * - ``lo_n_amplitude_mv``
     - 116.51
     - 116.73
     - 116.32
     - printed

These figures come from ``signoff run signoff/lo_buffer.toml`` (2026-12-25, extracted layout),
which ended SIGNOFF PASS with DRC clean, LVS matched, a tie distance of 11.6 um and a
wide-metal space margin of 0.36 um. On the schematic the bench read 233.96 mV at tt
(``signoff sim signoff/lo_buffer.toml lo_amplitude --corner tt --schematic``, 2026-12-25), so
the drawing costs about 1.3 mV. The two sides differ by 0.3 mV on the schematic too, because the
mid-scale trim sets the two IF nodes, and with them the quad's Cbc, slightly apart.

Follower current in the conversion bench
----------------------------------------

The conversion bench prints ``follower_min_ma``, the lowest current of a side's two followers
over the window. The drawn followers share their nets and extraction renames them, so the bench
reads the current from a replica of each side's two followers, driven through voltage sources
at the followers' own base, emitter and collector voltages. The replica carries the followers'
whole emitter current, including what the extracted wiring of ``ef_p`` and ``ef_n`` draws, and it
copies the followers' sizes but not their mismatch draw, so the figure holds only in runs
without mismatch samples. At tt with the LO buffer schematic the replica read 1.3115 mA against
1.3117 mA from the device probes that it replaces, and the two differed by at most 1.8 uA within
the window (``signoff sim`` of the bench with both readings in a configuration that includes
``signoff/core.toml``, 2026-12-25). The device probes themselves find nothing in the extracted
netlist (note *Follower current probes lost with the LO buffer extracted*).

In the models configuration
---------------------------

``signoff/orpine_mixer.toml`` simulates the LO buffer extracted. Each bench below ran at tt
with ``signoff sim signoff/orpine_mixer.toml BENCH --corner tt`` on 2026-12-25, first with the
LO buffer schematic and then with its layout key, and the core extracted in both. The
conversion figures with the LO buffer schematic come from the agreement run above.

.. list-table::
   :header-rows: 1
   :widths: 30 20 20 30

   * - Figure
     - LO buffer schematic
     - LO buffer extracted
     - Row
   * - ``conversion.gain_db``
     - 10.567
     - 10.566
     - at least 8 dB
   * - ``conversion.v_lo_mv``
     - 229.90
     - 228.71
     - printed
   * - ``conversion.follower_min_ma``
     - 1.3115
     - 1.3369
     - printed
   * - ``lo_step.overshoot_pct``
     - 5.423
     - 6.294
     - at most 20 %
   * - ``mute.if_amplitude_mv``
     - 0.2541
     - 0.2541
     - at most 0.87 mV

The whole bench ran once, at tt with the LO buffer extracted, and read a gain after calibration
of 10.608 dB, an offset of 1.499 mV before and 0.506 mV after trim, a calibration time of
0.562 us, a supply current of 8.346 mA and, at 3.6 V, a highest npn Vce of 1.053 V.

Planted fault
-------------

``tests/faults/lo_buffer_ef_pad.patch`` leaves out the via stack under the ef pad of the n
side's output cap, a slip that leaves the cap's top plate floating. ``signoff run
signoff/lo_buffer.toml`` reports LVS failing on it, with the floating top plate as an unmatched
net of the layout.

The models configuration's ``lo_coupling_cap`` fault shrinks the output caps in this drawing as
well as in the netlist, because the extracted drawing is what its conversion bench simulates
(note *LO coupling cap fault missed with the LO buffer extracted*). The ef pad keeps 1 um clear
of the return resistor's Metal5 head, so that a narrower cap is drawn without shorting its plates
(note *LO buffer: the coupling cap fault's drawing shorted its caps*).
