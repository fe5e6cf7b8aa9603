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

The mute opens the series switches at the RF pins and closes the shunt switch across the bases.
The shunt switch is 40 um wide because the drawn series switches carry about 3.4 fF of wiring
across themselves (note *Core: mute depth missed at the cold crossings with bcs passives*). The
3 kohm pin-side returns hold the pin side of each coupling cap near 0 V while the switches are
still open at power-up (note *Core: power-up kick through the RF coupling caps at ss_cold*).

Quad size
---------

Each quad transistor is six Nx=10 instances, and each LO follower sinks 2.6 mA. ``make
sweep-quad`` runs the schematic at tt for 4 to 9 instances a transistor. At each point the
follower sinks scale with the quad (52 units of the reference at six instances), and so does the
quad replica in the bias block, because each follower must carry the Cje and Cbc current of the
two quad transistors that it turns off. The gain, the LPTV ratio, the follower floor and the
supply current come from the ``conversion`` deck, the IIP3 from ``two_tone`` and the noise figure
from the LPTV estimate of ``noise``, each rewritten for the point's count. The record below names
its run (schematic, tt, 3.3 V, 27 C, R_E at 135 ohm and the loads at 1.35 kohm).

.. csv-table:: Quad sweep
   :file: records/quad_sweep.csv
   :header-rows: 1

A ratio of one needs eight instances. Nine draw more than the 10 mA that the specification
allows at 3.3 V and 27 C, and eight leave 0.2 mA, so four to seven are open. Over that range the noise
estimate has no minimum. It holds the capacitance terms at their low-frequency values below a
ratio of one (Hull, section 7.2), so it follows the conversion gain, which falls by 0.1 to 0.19 dB
an instance as the larger Cje loads the quad emitters and pulls V_LO down. The IIP3 rises by up to
0.4 dB an instance.

Six instances are kept. Seven would cost 0.13 dB of gain and 0.15 dB of estimated noise figure
and leave 0.66 mA below the supply limit, for IIP3 that is not needed at tt. Five would gain
0.17 dB at the cost of IIP3, which is lowest at the cold bcs crossing (section Gain and
linearity), and five would also drop the follower floor to 0.98 mA and raise the quad's offset
sigma by a factor of 1.1.

Note that the ``noise`` deck sets its quad count in ``.param quad_instances=6``, which the sweep
substitutes for each point.

Gain and linearity
------------------

The extracted core must hold the specification's 8 dB at every corner. The schematic is held to a
working target of at least 9 dB of gain and at least -6 dBm of IIP3 at the three corners and at
the five crossings (Crossings, section Results). The gain moves with R_E, I_Q and the IF drop I_Q R_L, and so does the
pair's part of the IIP3, in the opposite sense for R_E. R_L raises the gain at no cost in IIP3,
because the pair sets the intercept, but the deeper IF drop lowers the whole DC ladder.

Two attempts on the specification's 10 dB stretch gain were run on the schematic with ``signoff
sim crossings/crossings.toml BENCH --corner CORNER --schematic`` (the runs of ``make crossings
CROSSING_VIEW=schematic``, 2026-12-25, recorded with e5bc771):

.. list-table::
   :header-rows: 1

   * - Design
     - R_E, R_L
     - Lowest gain (dB)
     - Lowest IIP3 (dBm)
     - Noise figure, tt / ff_hot (dB)
     - Outcome
   * - first cut
     - 150 ohm, 1.25 kohm
     - 9.07 at ff_hot_3v0
     - -5.11 at cold_bcs
     - 14.18 / 14.47
     - replaced
   * - attempt 1
     - 125 ohm (l = 35 um), 1.25 kohm
     - 10.14 at ff_hot_3v0
     - -6.41 at cold_bcs
     - 13.46 / 13.77
     - IIP3 under the working target at two crossings
   * - attempt 2
     - 135 ohm (l = 37.8 um), 1.35 kohm (l = 195.3 um)
     - 10.24 at ff_hot_3v0
     - -5.89 at cold_bcs
     - 13.73 / 14.03
     - kept

The noise figures of this table are the LPTV estimate before the f3 weighting (section Noise
figure). Attempt 2 at each corner and crossing, from the same runs:

============ ========= ========== =========== =============== ============== ============
Corner       Gain (dB) IIP3 (dBm) Supply (mA) Highest Vce (V) Tail drain (V) Quad Vbc (V)
============ ========= ========== =========== =============== ============== ============
tt               10.72      -2.47        8.36           0.948          0.836        0.155
ss_cold          11.16      -3.76        8.18           1.017          0.567        0.161
ff_hot           10.38      -1.85        8.58           0.880          1.176        0.144
ss_cold_3v6      11.28      -3.62        8.56           1.019          1.100        0.194
ff_hot_3v0       10.24      -2.07        8.21           0.878          0.660        0.125
cold_bcs         10.72      -5.89        8.27           1.014          0.769        0.128
hot_wcs          10.43       0.37        8.08           0.881          0.383        0.140
cold_3v6_bcs     10.85      -5.76        8.66           1.016          1.309        0.142
============ ========= ========== =========== =============== ============== ============

The lowest gain is at ff_hot_3v0 and not at hot_wcs. Hot, the pair's r_e is about 52 ohm at
0.6 mA and does not scale with rsil, so Z_L/(R_E + r_e) is smallest where R_E is smallest, which
is with bcs passives. The wcs passives raise R_E and R_L together, and the 10 kohm user load
takes less from the larger R_L than r_e takes from R_E. The lowest IIP3 is at cold_bcs. The tail
drain at hot_wcs is 0.03 V over the 0.35 V bound of the DC ladder, which is why R_L did not grow
further.

The Vce column is the conversion bench's, over the quad, the pair and the LO followers. The
``whole`` bench judges the Vce row during calibration as well, with the comparator on.

Extracted from the drawing of e5bc771, the CI run of 2026-12-25 on a clean clone of that commit read 10.57, 11.12 and 10.16 dB
at tt, ss_cold and ff_hot and -1.78, -3.12 and -1.41 dBm of IIP3, and ``make crossings`` of the
same date read 10.01 dB at ff_hot_3v0 and -5.22 dBm at cold_bcs (Crossings, section Results), so
extraction takes 0.05 to 0.23 dB of gain. If the margin must grow, a shorter R_E is the lever
that moves neither the supply current nor the DC ladder. A larger I_Q lowers r_e as well, but
its extra IF drop lowers the tail drain.

Noise figure
------------

The noise estimate weights the noise injected ahead of the switching pairs (the source's and the
transconductor's) by f3, the LO-period mean of tanh^2 of the pair's switching (Hull, section 7.3,
equation 7b, and chapter 9, equation 2), which is 0.854 at tt. The noise bench reads that share on
a copy of the core with its IF nodes held, so the loads', DAC's and comparator's share keeps a
weight of one. With the core alone extracted it read 13.55 dB at tt (``signoff sim
signoff/orpine_mixer.toml noise --corner tt``, 2026-12-25), against 14.01 dB with a weight of
one. With every block extracted it reads 13.61, 13.01 and 13.86 dB at tt, ss_cold and ff_hot
(the same command at each corner with the deck of 09cdb99, 2026-12-25).

The trim DAC at mid-scale (code 32, mute low) and the idle comparator load the IF nodes in the
noise bench, as in the product. At 2.45 GHz the capacitance at the DAC cascode sources lets the
cascodes' own noise through, and the preamplifier's input capacitance passes its base-resistance
and collector noise into the IF nodes. Neither reaches the IF output, because both blocks sit
after the switches. The bench therefore reads the two blocks again on a copy whose IF nodes are
held at their DC level, at 10 MHz and at 2.45 GHz, and moves their share of each state's output
noise from the RF figure to the IF figure. It prints both currents (``dac_comparator_if_a2``,
``dac_comparator_rf_a2``).

Three attempts were made on the stretch noise row. The first two changed R_E and R_L (section
Gain and linearity). The third scaled the transconductor current by 1.25 with R_E and R_L scaled
down together, which keeps the gain, the IF drop and the pair's intercept voltage: the tail at
30 units (1.5 mA), R_E 108 ohm, R_L 1.08 kohm, the replica sink and the DAC mirror scaled to
match. It ran on the schematic with the f3 weighting (``signoff sim signoff/orpine_mixer.toml
BENCH --schematic`` and ``signoff sim crossings/crossings.toml two_tone --corner cold_bcs
--schematic``, 2026-12-25):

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
load narrows the tail drain at the hot wcs crossing. It was not kept. The kept design meets the
14 dB stretch row at the three corners with the f3 weighting, by 0.14 dB at ff_hot.

Drawing
-------

``make layout`` draws every block, the core into ``build/layout/core.gds`` (top cell ``core``),
and ``make layout-plot`` redraws the plots under ``doc/``. ``make extract`` runs DRC, LVS and
extraction of the core and then the conversion bench at tt on the extracted core. The sizes are
named constants at the top of ``layout/core.py``, so a change of the quad count, the load length
or the R_E length is a one-line edit that the drawing follows. The core is 164.1 by 194.5 um
(``make layout`` of f3590e2, 2026-12-25).

The core is drawn from the bottom edge up: the tail, the emitter resistors, the shunt switch, the
transconductor pair, the LO and emitter lines, the quad array, the IF lines and the loads. The RF
and LO pins are on the bottom edge and the IF pins on the top edge, each pair symmetric about the
centre line, facing the LO buffer below and the trim DAC above. vb_tail, vb_rf, mute and
vdd_logic leave the left edge, each run across the whole core so that both RF pin lines cross
them alike.

- **Quad array.** Four active columns between two dummy columns. Every row holds each transistor
  once, and row r is the mirror image in x of row 5 - r, so each transistor's six instances are
  point-symmetric about the array's centre, in inner and outer columns alike. The dummies have
  all three terminals on one bus to the substrate ties, so LVS drops them.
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

Every port of the core is labelled on metal in the top cell.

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
