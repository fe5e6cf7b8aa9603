Mixer core
==========

The core is the transconductor with its mute switches, the switching quad with its rsil loads, and
the tail. It is one drawn cell (``layout/core.py``) whose netlists are ``circuit/gm.spice``,
``circuit/quad.spice`` and ``circuit/core.spice``. Every bench of the mixer simulates it extracted.

.. image:: core_layout.png
   :width: 420

Circuit and sizing
------------------

.. list-table::
   :header-rows: 1
   :widths: 24 26 50

   * - Device
     - Size
     - Reason
   * - Transconductor pair
     - npn13G2, one Nx=10 a side, 0.6 mA each
     - far below the fT peak, so the pair's IM3 is set by R_E
   * - R_E
     - two 1 um x 37.8 um rsil strips in parallel a side (136 ohm)
     - the loads' strip width and heads, so R_L / R_E holds at 10.32 over the rsil spread
   * - Loads
     - five 1 um x 39.06 um rsil segments a side (1.35 kohm)
     - 10 dB of gain at ff_hot, with the tail drain above 0.35 V at the hot wcs crossing
   * - Quad
     - six npn13G2 Nx=10 a transistor
     - LPTV ratio near one within the 10 mA supply limit (section Quad size)
   * - Tail
     - sg13_hv_nmos 240/1 um, 24 units of the bias reference
     - 1.2 mA with 0.26 V of Vdsat
   * - Series mute switches
     - sg13_hv_nmos 60/0.45 um a side
     - 27 ohm on at 3.0 V, a few fF across the path off
   * - Shunt mute switch
     - two sg13_hv_nmos 80/0.45 um halves in series
     - the same resistance as one 40 um device, with both bases on alike drains
   * - Coupling caps
     - cmim 36.5 um square (2 pF)
     - 32 ohm at 2.45 GHz
   * - Pin-side returns, base resistors
     - rppd 3 kohm, 5.3 kohm
     - the caps hold under 0.2 V through the power-up ramp

The quad base DC is ``vb_lo``, a replica of the IF drop in the bias block, and the transconductor
base sits 0.65 of a replica Vbe below it, so both follow the IF drop across the rsil corners.

Quad size
---------

Each quad transistor is six Nx=10 instances. ``make sweep-quad`` ran the schematic at tt for 4 to
9 instances, with the follower sinks and the quad replica scaled at each point (record
``doc/records/quad_sweep.csv``). A ratio of one needs eight instances, and eight and nine draw
more than 10 mA at 3.3 V and 27 C. Over four to seven the noise estimate shows no minimum, and
seven would cost 0.13 dB of gain for IIP3 that is not needed, so six are kept.

Noise figure
------------

The noise estimate weights the noise injected ahead of the switching pairs (the source's and the
transconductor's) by f3, the LO-period mean of tanh^2 of the pair's switching (Hull, section 7.3,
equation 7b, and chapter 9, equation 2), which is 0.854 at tt. The noise bench reads that share on
a copy of the core with its IF nodes held, so the loads', DAC's and comparator's share keeps a
weight of one. At tt the extracted core reads 13.55 dB (``signoff sim signoff/orpine_mixer.toml
noise --corner tt``, 2026-12-25), against 14.01 dB with a weight of one.

Three attempts were made on the stretch noise row. The first two changed R_E and R_L (section
Stretch gain of the design notes). The third scaled the transconductor current by 1.25 with R_E
and R_L scaled down together, which keeps the gain, the IF drop and the pair's intercept voltage:
the tail at 30 units (1.5 mA), R_E 108 ohm, R_L 1.08 kohm, the replica sink and the DAC mirror
scaled to match. It ran on the schematic with the f3 weighting (``signoff sim
signoff/orpine_mixer.toml BENCH --schematic`` and ``signoff sim crossings/crossings.toml two_tone
--corner cold_bcs --schematic``, 2026-12-25):

.. list-table::
   :header-rows: 1

   * - Figure (schematic)
     - As kept, tt / ss_cold / ff_hot
     - Current x 1.25, tt / ss_cold / ff_hot
   * - Noise figure (dB)
     - 13.29 / 12.75 / 13.50
     - 12.52 / 12.03 / 12.73
   * - Gain (dB)
     - 10.72 / 11.16 / 10.38
     - 11.13 / 11.49 / 10.80
   * - IIP3 (dBm)
     - -2.47 / -3.76 / -1.85
     - -2.81 / -4.62 / -1.69
   * - IIP3 at cold_bcs (dBm)
     - -5.89
     - -6.43
   * - Supply current at tt (mA)
     - 8.36
     - 8.77

The scaled design takes 0.77 dB off the noise figure, but its IIP3 at the cold bcs crossing falls
under the -6 dBm working target, as the first attempt's did, and its larger IF drop with the user
load narrows the tail drain at the hot wcs crossing, which had 0.03 V over its bound. It was not
kept. The kept design meets the 14 dB stretch row with the f3 weighting.

Drawing
-------

The core is drawn from the bottom edge up: the tail, the emitter resistors, the shunt switch, the
transconductor pair, the LO and emitter lines, the quad array, the IF lines and the loads. The RF
and LO pins are on the bottom edge and the IF pins on the top edge, each pair symmetric about the
centre line, facing the LO buffer below and the trim DAC above. vb_tail, vb_rf, mute and
vdd_logic leave the left edge, each run across the whole core so that both RF pin lines cross
them alike.

- **Quad array.** Four active columns between two dummy columns. Every row holds each transistor
  once, and row r is the mirror image in x of row 5 - r, so each transistor's six instances are
  point-symmetric about the array's centre, in inner and outer columns alike.
- **Buses.** Six Metal3 buses a column. The two LO buses sit in the middle, and the right-hand
  columns swap the emitter and collector buses, so each LO bus runs beside in_p in two columns and
  in_n in two.
- **LO lines.** lo_p and lo_n run on Metal4 over the same span below the array, between two
  grounded shields, with a third shield above the emitter lines. They rise from the bottom edge on
  TopMetal1 over grounded Metal5 strips, which keep them off the tail, emitter and base wiring.
- **Shunt switch.** Two halves mirrored about the centre line, their sources joined in the middle,
  each base on the outer drain of its own half.
- **R_E.** Four strips interdigitated p n n p between two dummies.
- **Loads.** Five segments a side, interdigitated ABBA with a dummy at each end.
- **Ties.** Rows through and around the array, beside the shunt halves and the emitter
  resistors, and along the bottom edge.

Extracted pair capacitance
--------------------------

``scripts/pair_capacitance.py`` sums the extracted capacitance of each net of a differential pair.
Before: the drawing of 6bc99c1, extracted with ``signoff extract signoff/core.toml core``. After:
the extraction of ``signoff run signoff/core.toml`` of 2026-12-25.

.. list-table::
   :header-rows: 1

   * - Pair
     - Before, p / n (fF)
     - Mismatch
     - After, p / n (fF)
     - Mismatch
   * - if_p / if_n
     - 65.71 / 65.77
     - 0.08%
     - 68.06 / 67.59
     - 0.70%
   * - lo_p / lo_n
     - 50.02 / 47.10
     - 6.0%
     - 83.01 / 82.47
     - 0.65%
   * - quad_in_p / quad_in_n
     - 96.70 / 96.18
     - 0.54%
     - 102.08 / 101.63
     - 0.44%
   * - base_p / base_n
     - 29.71 / 32.02
     - 7.5%
     - 32.06 / 31.94
     - 0.38%
   * - rf_p / rf_n
     - 5.30 / 5.16
     - 2.6%
     - 10.00 / 10.01
     - 0.02%
   * - e_p / e_n
     - 6.53 / 6.53
     - 0.0%
     - 9.12 / 9.03
     - 0.94%

The differential coupling from the LO pair to the IF pair fell from 0.65 to 0.15 fF, and the LO
left at the IF pins from 29.4 uV to 6.7 uV at tt (``conversion`` of ``signoff/core.toml``). The LO
lines carry 33 fF more than before, because every column now has buses of both LO nets and the
lines span the whole array, and the LO amplitude at the quad bases reads 226 mV.

Rows of the core's configuration
--------------------------------

``signoff/core.toml`` simulates the extracted core driven by the schematic LO buffer and bias.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - core_gain (dB)
     - at least 8
     - 10.56
     - 11.12
     - 10.14
   * - base_balance (%)
     - at most 1
     - 0.38
     -
     -
   * - tie_distance (um)
     - at most 20
     - 17.5
     -
     -
   * - wide_metal_space (um)
     - at least 0
     - 0.16
     -
     -

Figures from ``signoff run signoff/core.toml`` of 2026-12-25, extracted core. The planted fault
``front_end_ties`` leaves out the ties of both front ends and puts a series switch 38 um from a tie,
which the tie-distance row catches.
