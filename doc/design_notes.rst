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

Quad size
---------

Each quad transistor is six npn13G2 instances of Nx=10 (57.6 um of emitter), and each LO
follower sinks 2.6 mA. The size was chosen from ``make sweep-quad``, which runs the schematic at tt
for 4 to 9 instances a transistor. At each point the follower sinks scale with the quad
(52 units of the reference at six instances) and so does the quad replica in the bias block,
because each follower must carry the Cje and Cbc current of the two quad transistors that it turns
off. The gain, the LPTV ratio, the follower floor and the supply current come from the
``conversion`` deck, the IIP3 from ``two_tone`` and the noise figure from the LPTV estimate of the
``noise`` deck, each rewritten for the point's instance count.

The table below is from ``make sweep-quad`` of 2026-12-25 (schematic, tt, 3.3 V, 27 C, 6 minutes
on six cores, with ``make -j6`` on the sweep's own targets), with R_E at 135 ohm and the loads at
1.35 kohm (section Stretch gain). The sweep of 2026-12-24, with 150 ohm and 1.25 kohm, read 1.2 to
1.4 dB less gain, 0.9 to 1.4 dB more IIP3 and about 0.5 dB more noise figure at every point,
with ratios 1% lower and the same follower floor and supply current, and it chose the same six instances.

========= =================== ========= ========= ========== ============ ===== ======== ========= ======== ================= ================ ===========
Instances Emitter length (um) Sink (mA) Gain (dB) IIP3 (dBm) NF est. (dB) Ratio Cje (fF) V_LO (mV) I_Q (mA) Follower min (mA) Quad Vbc max (V) Supply (mA)
========= =================== ========= ========= ========== ============ ===== ======== ========= ======== ================= ================ ===========
        4                38.4      1.75     11.07      -2.89        13.48 0.565     90.1     243.5    0.596             0.750            0.162        6.51
        5                48.0      2.15     10.88      -2.84        13.60 0.688    112.6     237.5    0.596             0.979            0.158        7.38
        6                57.6      2.60     10.71      -2.47        13.73 0.806    135.1     231.8    0.596             1.274            0.155        8.36
        7                67.2      3.05     10.58      -2.05        13.88 0.917    157.7     226.2    0.596             1.587            0.152        9.34
        8                76.8      3.45     10.47      -1.69        14.06 1.023    180.2     220.8    0.596             1.875            0.149       10.21
        9                86.4      3.90     10.38      -1.44        14.33 1.124    202.7     215.7    0.596             2.223            0.146       11.19
========= =================== ========= ========= ========== ============ ===== ======== ========= ======== ================= ================ ===========

A ratio of one needs eight instances, and eight and nine draw more than the 10 mA that the
specification allows at 3.3 V and 27 C, so only four to seven are open. Over that range the noise
estimate shows no minimum. It holds the capacitance terms at their low-frequency values below a
ratio of one (Hull, section 7.2), so it only follows the conversion gain, which falls by 0.1 to
0.19 dB an instance as the larger Cje loads the quad emitters and pulls V_LO down. The IIP3 rises by
up to 0.4 dB an instance over the same range.

Six instances are kept. Seven would cost 0.13 dB of gain and 0.15 dB of estimated noise figure and
leave 0.66 mA below the supply limit, for 0.42 dB of IIP3 that is not needed at tt. Five would gain
0.17 dB of gain, but the IIP3 is lowest at the cold rsil crossing, which read -4.71 dBm with six
instances before the core was drawn (``signoff sim crossings/crossings.toml two_tone --corner
cold_bcs``, schematic with the estimated wire loads), and any later gain margin would be bought
with IIP3. With the 40 um shunt mute switch the same crossing reads -5.11 dBm on the schematic without wire
loads and -4.36 dBm on the extracted core with R_E at 150 ohm, and -5.89 and -5.22 dBm with
135 ohm (Crossings, section Results). Five would also drop the follower
floor to 0.98 mA and raise the quad's offset sigma by a factor of 1.1. The drawn quad keeps its
six instances.

Note that the ``noise`` deck counts six instances when it reads the quad's Cje and base
resistance. The sweep substitutes the point's count into its own copy.

Quad sweep stopped by the drawn core
------------------------------------

``make sweep-quad`` failed on 2026-12-25 before any point ran, twice. Once the core had its
``layout`` key in the models configuration, ``signoff sim`` handed the sweep the extracted core,
which holds no ``quad`` subcircuit for the sweep to rescale ("no complete subcircuit quad in the
netlist"). And the noise deck had come to set its quad count in ``.param quad_instances=6``, so
the sweep's substitution of ``1/(6*@q`` found nothing and the sweep refused the deck, as it should.
The sweep now runs ``signoff sim`` with ``--schematic``, which is what it records, and substitutes
the parameter. It had not run since the drawing, so the sweep table of 2026-12-24 was the last
that it made until then.

Mute depth missed at the cold crossings with bcs passives
---------------------------------------------------------

The first crossing run on the extracted core left 0.981 mV at cold_bcs and 1.075 mV at
cold_3v6_bcs of IF from a -30 dBm carrier with the mute on, against the 0.87 mV of the
``mute_depth`` row. The drawn series switches carry 3.39 fF of wiring from each pin to the far
side, in parallel with the off switch, and the 20 um shunt switch across the bases turned what
came through into too much IF. The shunt switch is now 40 um in four fingers, which halves its
on-resistance, and the two crossings read 0.553 mV and 0.616 mV (Crossings, section Mute depth).

Gain margin
-----------

This section records the design with R_E at 150 ohm and the loads at 1.25 kohm. The section
Stretch gain below changed both, and its tables hold the figures of the design as it stands.

The extracted core must hold the specification's 8 dB at every corner, and the drawn core reads
up to 0.23 dB below its netlists (hot_wcs). The schematic is therefore held to a working target of at
least 9 dB of gain and at least -6 dBm of IIP3 at the three corners and at each crossing of the
Crossings note. The gain moves with R_E, I_Q and the IF drop I_Q R_L, and so does the pair's part
of the IIP3, in the opposite sense for R_E.

The schematic figures below come from one run on 2026-12-24, after the shunt mute switch was
widened (Crossings, section Mute depth), of::

   make crossings CROSSING_VIEW=schematic CROSSING_BENCHES="two_tone conversion" \
      CROSSINGS="tt ss_cold ff_hot ss_cold_3v6 ff_hot_3v0 cold_bcs hot_wcs cold_3v6_bcs"

which runs ``signoff sim crossings/crossings.toml BENCH --corner CORNER --schematic`` for every
pair. The ``--schematic`` option simulates the core from ``circuit/core.spice`` although the
models configuration gives it a layout, so no second configuration is needed. These netlists carry
no estimated wire loads since the core was drawn, so tt reads 9.51 dB here against 9.39 dB in the
first CI run. With the former 20 um shunt switch the same runs read 0.03 dB more gain and 0.04 dB
less IIP3 at every corner.

============ ========= ========== =========== =============== ============== ============
Corner       Gain (dB) IIP3 (dBm) Supply (mA) Highest Vce (V) Tail drain (V) Quad Vbc (V)
============ ========= ========== =========== =============== ============== ============
tt                9.51      -1.50        8.36           0.948          0.902        0.153
ss_cold           9.92      -2.84        8.17           1.017          0.624        0.159
ff_hot            9.20      -0.91        8.58           0.880          1.245        0.141
ss_cold_3v6      10.04      -2.71        8.56           1.019          1.162        0.189
ff_hot_3v0        9.07      -1.13        8.21           0.878          0.725        0.124
cold_bcs          9.52      -5.11        8.27           1.014          0.817        0.126
hot_wcs           9.27       1.65        8.09           0.881          0.457        0.149
cold_3v6_bcs      9.64      -4.99        8.66           1.016          1.360        0.139
============ ========= ========== =========== =============== ============== ============

The lowest gain is at ff_hot_3v0 (9.07 dB) and not at hot_wcs (9.27 dB). Hot, the pair's r_e is
about 52 ohm at 0.6 mA, and it does not scale with rsil, so Z_L/(R_E + r_e) is smallest where R_E
is smallest, which is with bcs passives. The wcs passives raise R_E and R_L together, and the
10 kohm user load takes less from the larger R_L than r_e takes from R_E. The supply moves the
gain by only 0.13 dB between ff_hot_3v0 and ff_hot. The lowest IIP3 is
at cold_bcs (-5.11 dBm), and cold_3v6_bcs reads 0.12 dB higher.

Both targets hold with the sizes as drawn, 0.07 dB above 9 dB and 0.89 dB above -6 dBm, so no
attempt is recorded. The gain-setting sizes (R_E, R_L, I_Q, the quad) were those of the first cut. The record of
that design:

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Bound
   * - Worst gain, schematic
     - 9.07 dB at ff_hot_3v0
     - at least 9 dB
   * - Worst IIP3, schematic
     - -5.11 dBm at cold_bcs
     - at least -6 dBm
   * - Supply current at tt, 3.3 V
     - 8.36 mA
     - at most 10 mA
   * - Highest npn Vce at 3.6 V, in operation
     - 1.019 V at ss_cold_3v6
     - at most 1.5 V
   * - Tail drain at ss_cold, 3.0 V
     - 0.624 V
     - at least 0.35 V
   * - Quad Vbc at ss_cold, 3.0 V
     - 0.159 V
     - at most 0.3 V

The mute, LO buffer and supply rejection rows held at tt with the 20 um shunt switch, with the
extracted core in the models configuration. ``signoff sim signoff/orpine_mixer.toml mute
--corner tt`` read 0.487 mV (at most 0.87 mV), ``lo_step`` 5.20% (at most 20%), and ``psrr
--samples 3`` -49.9 dB at worst (at most -30 dB). ``signoff run signoff/core.toml --only drc,lvs``
passed both checks.

The Vce figure is the conversion bench's, over the quad, the pair and the LO followers. The
specification's row also covers calibration, where the comparator preamplifier is on, and the
``whole`` bench judges that at every corner.

Note that the 0.07 dB of margin is smaller than the 0.21 dB that extraction takes at ff_hot_3v0,
so the extracted core read 8.86 dB there (Crossings, section Results, the run of 2026-12-24). If the margin must grow,
a shorter R_E is the lever that moves neither the supply current nor the DC ladder. By the gain
and IIP3 expressions of the architecture's budget, 10% less R_E would give about 0.6 dB of gain at
ff_hot_3v0 and cost up to 1 dB of IIP3 at cold_bcs, which was not simulated. A larger I_Q lowers
r_e as well, but its extra IF drop lowers the tail drain, and hot_wcs has only 0.11 V over the
0.35 V bound.

Stretch gain
------------

The specification's stretch rows ask for 10 dB of conversion gain at the worst corner and an SSB
noise figure of at most 14 dB. With R_E at 150 ohm and the loads at 1.25 kohm, the CI run of
2026-12-25 on a clean clone of a9ee4f1 read 8.99 dB of extracted gain at ff_hot and 14.46 and
14.79 dB of noise figure at tt and ff_hot. The section Gain margin names a shorter R_E as the
lever that moves neither the supply current nor the DC ladder, and a longer R_L raises the gain
without cost in IIP3, since the pair sets the intercept, but lowers the whole DC ladder with the
IF drop, and the tail drain at hot_wcs had 0.11 V over its 0.35 V bound. Two attempts were run,
each on the schematic with ``signoff sim crossings/crossings.toml BENCH --corner CORNER
--schematic`` (the runs of ``make crossings CROSSING_VIEW=schematic``) on 2026-12-25:

.. list-table::
   :header-rows: 1

   * - Attempt
     - R_E, R_L
     - Lowest gain, schematic
     - Lowest IIP3, schematic
     - Noise figure, schematic, tt / ff_hot
     - Outcome
   * - before
     - 150 ohm, 1.25 kohm
     - 9.07 dB at ff_hot_3v0, 9.20 dB at ff_hot
     - -5.11 dBm at cold_bcs
     - 14.18 / 14.47 dB
     - the design of the section Gain margin
   * - 1
     - 125 ohm (l = 35 um), 1.25 kohm
     - 10.14 dB at ff_hot_3v0, 10.29 dB at ff_hot
     - -6.41 dBm at cold_bcs, -6.29 dBm at cold_3v6_bcs
     - 13.46 / 13.77 dB
     - gain met, IIP3 below the -6 dBm working target at two crossings
   * - 2
     - 135 ohm (l = 37.8 um), 1.35 kohm (l = 195.3 um)
     - 10.24 dB at ff_hot_3v0, 10.38 dB at ff_hot
     - -5.89 dBm at cold_bcs
     - 13.73 / 14.03 dB
     - kept

In attempt 1 the noise figures come from a second run with the noise bench's emitter resistor
replica set to the new R_E, since the bench reads the pair current I_Q through that replica. The
replica in the conversion and noise benches now names the same length as ``xre_p``. The loads'
replica in the bias block (``xrr_1``, ``xrr_2``) follows R_L, so that the quad bases and the
transconductor track the deeper IF drop, and the drawing's constants (``RE_LENGTH``,
``LOAD_LENGTH`` in ``layout/core.py``) follow the netlists. The drawn core passes DRC and LVS
(``signoff run signoff/core.toml --only drc,lvs,pex``) and is 163.5 by 170.9 um.

Attempt 2 keeps every working target of the section Gain margin and moves the lowest gain 1.2 dB
up. The schematic figures of the design as it stands (same runs):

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

The tail drain at hot_wcs fell from 0.457 to 0.383 V, 0.03 V over the 0.35 V bound of the DC
ladder, which is why R_L did not grow further. The extracted core reads 10.57, 11.12 and
10.16 dB at tt, ss_cold and ff_hot in the CI run of 2026-12-25 on a clean clone of e5bc771, with
-1.78, -3.12 and -1.41 dBm of IIP3, and 10.01 dB at ff_hot_3v0, its lowest crossing (Crossings,
section Results). Every other row of that run is met as well.

The noise figure moved 0.45 dB down at both corners but still misses 14 dB: the extracted core
reads 14.01, 13.31 and 14.34 dB at tt, ss_cold and ff_hot in the same CI run. The noise bench splits the output noise into the static states of the
quad (69% at tt), the quad's transition shot noise (16%), the base resistance of the quad (6%) and
the source (8%). Attempt 1, with less R_E, read 0.3 dB less on the schematic and would still miss
at ff_hot once extraction adds its 0.3 dB. The stretch noise row stays missed, and
``signoff/pending`` carries it with these figures.

Corner table and the IM3 slope
------------------------------

``make corners`` runs conversion, two-tone at two tone powers and whole at every corner side by
side, then the 12-sample trim search, and ``scripts/corners_report.py`` prints the table below.
The two-tone bench runs at -25 dBm a tone, where the IIP3 row reads it, and 6 dB lower. The IM3
slope is the change of the IM3 product over the change of the tone power, and the intercept
extrapolated from -25 dBm holds where it is near 3. The table is from the run of 2026-12-25, with
R_E at 135 ohm and the loads at 1.35 kohm, the core extracted and the other blocks schematic:

======= ======= ======== =============== ========= ===================== ============= ================================ ==============================
Corner  Gain dB IIP3 dBm IIP3, 6 dB less IM3 slope Offset before trim mV after trim mV Worst sample before trim mV      Worst sample after trim mV
======= ======= ======== =============== ========= ===================== ============= ================================ ==============================
tt        10.56    -1.78           -1.42      3.11                  1.50          0.51                             5.97                           1.76
ss_cold   11.12    -3.12           -3.00      3.02                  1.41          0.47                            10.17                           1.30
ff_hot    10.16    -1.41           -0.40      3.33                  1.49          0.50                             4.45                           1.51
======= ======= ======== =============== ========= ===================== ============= ================================ ==============================

The slope is 3.0 to 3.3, and the intercept read 6 dB lower is 0.1 to 1.0 dB higher, so the
row's figure at -25 dBm is the lower of the two. The figures are those of the CI run of
2026-12-25 on e5bc771 to within the rounding of the last digit (10.565 dB at tt prints as 10.56
here and 10.57 in the README).

The report first failed on this run twice. signoff sim prints at most 30 figures of a run and
ends the line with "and N more", which the conversion bench reaches since it prints the Vce and
ladder figures, and it sums up the samples of a mismatch run in one line of spreads
(``name=lowest..highest(sigma s)``) rather than a line a sample, which the report's test logs
had assumed. The report now drops the count and leaves those figures missing (a figure that it
needs and cannot find still fails it), and reads a spread as its two ends, which bound every
sample, so the worst magnitude is the larger end. The column of samples then says that it comes
from the spread.

Layout
------

.. image:: core_layout.png
   :width: 60%

The core is drawn by ``layout/core.py``, a klayout.db script that places the kit's PCells one at a
time and wires them with plain shapes. ``make layout`` writes ``build/layout/core.gds`` (top cell
``core``, 163.5 by 170.9 um with R_E at 135 ohm and the loads at 1.35 kohm), ``make extract`` runs DRC, LVS and extraction on it and then the
conversion bench at tt on the extracted core, and ``make layout-plot`` redraws the plot above from
the GDS. The sizes are named constants at the top of the script. A change of the quad count, the
load length or the R_E length is a one-line edit, and the drawing follows it. Drawn at 5 and at 9
instances a transistor, with a 150.3 um load and a 37.5 um R_E, the core passed DRC and LVS against
netlists edited to match.

Floorplan
~~~~~~~~~

The block is symmetric about a vertical centre line, and you read it from the bottom up:

- A substrate tie row along the bottom edge carries vss. The tail (one sg13_hv_nmos of 24
  fingers) sits on it at the centre, and the mute level shifter at the left.
- The two emitter resistors stand on the centre line with the shunt mute switch to their left.
  The gm pair is mirrored about the centre line, and each emitter drops on Metal2 to its own
  resistor.
- The coupling caps sit outside the pair. Each top plate is strapped on TopMetal1 to its series
  switch at the block edge, where ``rf_p`` and ``rf_n`` are labelled, and each bottom plate joins
  its base on Metal5. The base bias resistors stand between cap and transistor, fed by ``vb_rf`` on
  a Metal3 line across the block.
- Two Metal4 lines above the pair collect the quad emitters. The quad array follows, then four
  Metal4 lines for ``lo_p``, ``lo_n``, ``if_p`` and ``if_n``, then the loads. ``vcc`` runs over the
  loads and down the left edge on Metal3 to the level shifter.

Every port of the core is labelled on metal in the top cell.

Matching
~~~~~~~~

The quad is an array of abutted npn13G2 PCells (Nx = 10) in six columns, four for the
transistors and a dummy at each end, and one row for each instance of a transistor. Every row holds
each transistor once, as Q1 Q2 Q4 Q3 (row A) or its mirror Q3 Q4 Q2 Q1 (row B), and the rows run A
B B A. The instances of each transistor therefore alternate ABBA along both axes, and at an even
count every centroid lies at the array centre. An odd count leaves each centroid 1.5/N columns off
the centre in x (7 um at N = 5). Q1 to Q4 are the ``xq1`` to ``xq4`` groups of the quad netlist.
Each column carries five Metal3 buses (``if_p``, ``in_p``, LO, ``in_n``, ``if_n``), and each
instance reaches three of them through via stacks on its collector and base strips and a Via2 on
its emitter stripe. The dummies have all three terminals on one bus, which goes to the substrate
ties, so LVS drops them.

Each load is five series segments of 36.16 um of 1 um rsil. The two loads are interdigitated in
the order A B B A A B B A A B, with a dummy tied to the substrate at each end. The series straps run
on Metal2, on separate tracks for the two loads at each end, so the loads never share a track. The
two emitter resistors stand side by side in the same orientation.

Substrate ties and wide metal
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Tie rows run below the quad array, through its middle and above it, with tie columns at its sides.
Every nmos lies within 12 um of a tie, and the load dummies have ties beside them. The LU.a and LU.b
rules of the kit's deck (20 um) pass. Buses are 0.9 um and collection lines 1.0 um wide, at least
1 um apart, and only the cap plates are wider than 10 um.

Results
~~~~~~~

DRC, LVS and extraction come from ``make extract`` (``signoff run signoff/core.toml --only
drc,lvs,pex`` and ``signoff extract signoff/core.toml core``).

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - DRC, kit KLayout deck
     - 0 errors
   * - LVS, Magic and netgen
     - match
   * - Area
     - 28160 um2 (27947 um2 with R_E at 135 ohm and the loads at 1.35 kohm, CI run of
       2026-12-25 on e5bc771, DRC 0 errors and LVS match)
   * - Wiring capacitance
     - 606 fF (609 fF with the 40 um shunt switch)

The extracted wiring capacitance of the signal nets is larger than the estimates that the schematic
carried before the core was drawn.

.. list-table::
   :header-rows: 1

   * - Net
     - Extracted (fF)
     - Former estimate (fF)
   * - quad emitters (``quad_in_p``, ``quad_in_n``)
     - 97, 96
     - 35
   * - ``lo_p``, ``lo_n``
     - 50, 47
     - 25
   * - ``if_p``, ``if_n``
     - 66, 66
     - 35
   * - ``base_p``, ``base_n``
     - 28, 30
     - 10
   * - ``rf_p``, ``rf_n``
     - 5, 5
     - 20

The gain holds all the same. The extracted figures below come from the CI run of 2026-12-24
(``signoff run signoff/core.toml``, the ``core_gain`` row), which drives the extracted core from
the schematic LO buffer and bias, and the models configuration reads the same figures. The
schematic figures are the same netlists without the drawing's wiring, from ``make crossings
CROSSING_VIEW=schematic`` of the same date. Both have the 40 um shunt mute switch.

.. list-table::
   :header-rows: 1

   * - Corner
     - Extracted core (dB)
     - Schematic (dB)
     - Limit (dB)
   * - tt
     - 9.38
     - 9.51
     - at least 8
   * - ss_cold
     - 9.90
     - 9.92
     - at least 8
   * - ff_hot
     - 8.99
     - 9.20
     - at least 8

With R_E at 135 ohm and the loads at 1.35 kohm (section Stretch gain), the CI run of 2026-12-25
on a clean clone of e5bc771 reads 10.57, 11.12 and 10.16 dB extracted against 10.72, 11.16 and
10.38 dB on the schematic (``make crossings CROSSING_VIEW=schematic`` of the same date).

The same CI run reads 609 fF of wiring capacitance on the drawing with the wider shunt switch.

Failures met while drawing the core
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Via cuts off size at other quad counts
   Drawn at 4 and 5 instances, DRC reported 12 Via2 cuts of 0.185 and 0.195 um (V2.a). Each cut's
   two edges were rounded to the 5 nm grid on their own. The array origin is now rounded once and
   every cut keeps its exact size and pitch.

Base bias resistor against the gm transistor
   The first rppd stood 0.05 um from the pSD ring of the gm npn13G2 (pSD.b, EXTB.c). It was moved
   1.4 um outwards, beside the cap's bottom plate.

Pin-side returns reached vss through the substrate
   LVS found each 3 kohm return tied only to a local substrate tie. Its tie is now joined to the
   bottom tie row on Metal1.

Mute inverter source on vdd_logic
   LVS put one sg13_lv_nmos source on ``vdd_logic`` in the schematic and on vss in the layout. The
   transconductor netlist gave the inverter nmos (``xinv``) the source ``vdd_logic``, so when mute
   was asserted the inverter pulled ``mute_b`` towards ``vdd_logic`` instead of to ground. The
   netlist line now has vss, and the Metal1 strap that joins the inverter sources in
   ``layout/core.py`` goes to the bottom tie row. The ``mute`` bench reads the mute on the drawn
   core at each crossing (Crossings, section Results).

Power-up settling and an early calibration
------------------------------------------

The ``whole`` testbench ramps both supplies and the reference over 100 ns, releases reset and
raises ``en`` at the end of the ramp (``t_enable`` = 100 ns), and lets the logic calibrate with a
-30 dBm carrier at the RF pins. It then reads the offset after trim and the gain over one IF
period from 50 ns after ``done``. Later the bench asserts reset again, which puts the code back
to mid-scale on a settled circuit, stops the carrier, and reads the offset before trim over 49 LO
periods from 30 ns after ``done`` falls. It also prints ``powerup_settling_us``, the time from the
end of the ramp until the supply current, averaged over 10 LO periods, stays within 1% of its
final value. The stretch from ``done`` to the trimmed window is left out of that test, because
releasing the mute steps the supply current by up to 1% for about 20 ns. The supply current and
its final value are read over the last IF period before the second reset (section Calibration
timing).

Failing case
~~~~~~~~~~~~

On the earlier testbench and the schematic core, with ``en`` raised together with the reset
release at the end of the ramp, the calibration ended at -1.30 mV at tt and -1.22 mV at ss_cold,
one code away from the +0.42 and +0.39 mV that the bench read with ``en`` at 350 ns. That bench
also read the offset before trim from 250 to 350 ns, while the supply current was still rising.
It gave 5.81 mV at ss_cold in the CI run, against the 1.32 mV of the settled circuit.

Cause and fix
~~~~~~~~~~~~~

The supply current settles to 1% only 0.6 to 0.8 us after the ramp (table below), and the search
made its first decision about 500 ns after an early enable. The DAC source gate ``vb_dac`` was fed
by four DAC units (2.9 uA), which charge the 3.3 pF of source gates and decoupling in about 2 us,
so the early bits were searched with a DAC step well below its final value. The source gate is
now fed by 32 units (23 uA, 20 uA more supply current) and settles about 150 ns after the ramp.
The rest of the bias keeps its filters, and the supply current still takes 0.6 to 0.8 us to
settle, but an early and a late enable now end on the same code at tt and ss_cold.

To check the cause, the present testbench was run at tt with the earlier ``bias.spice`` swapped
in, through a configuration outside ``signoff/`` that includes ``signoff/orpine_mixer.toml``, lists
that netlist as the bias cell and adds ``benches/whole.sp`` as a bench of its own (757 s). The
early enable then ended at -1.19 mV after trim, one code below the +0.47 mV of the fixed bias,
and the offset read after the second reset was -1.27 mV, because the DAC step had still not
settled 1.2 us after the ramp.

Results
~~~~~~~

These runs used the earlier logic, two clock cycles a bit, which read the supply current in the
trimmed window. The figures come from the models configuration, in which the core is extracted from
``build/layout/core.gds`` and the other blocks are schematic. Each corner runs at its own supply;
the Vce column is the run at 3.6 V. The wall time is that of one ngspice thread on a machine that
was shared with other simulations, and its CPU time was within 2% of it. A repeat of the tt runs
with the final testbench and post script gave the same figures in 768 and 803 s.

.. list-table::
   :header-rows: 1

   * - Corner
     - Enable (ns)
     - Offset before trim (mV)
     - Offset after trim (mV)
     - Calibration (us)
     - Supply settling (us)
     - Gain (dB)
     - Supply current (mA)
     - Highest Vce at 3.6 V (V)
     - Wall time (s)
   * - tt
     - 100
     - -1.40
     - +0.47
     - 1.012
     - 0.69
     - 9.46
     - 8.38
     - 0.96
     - 729, 739 at 3.6 V
   * - tt
     - 350
     - -1.40
     - +0.47
     - 0.912
     - 0.69
     - 9.46
     - 8.38
     -
     - 874
   * - ss_cold
     - 100
     - -1.32
     - +0.44
     - 1.013
     - 0.77
     - 10.00
     - 8.19
     - 1.37
     - 1406, 1057 at 3.6 V
   * - ss_cold
     - 350
     - -1.32
     - +0.44
     - 0.913
     - 0.78
     - 10.00
     - 8.20
     -
     - 1723
   * - ff_hot
     - 100
     - -1.40
     - +0.47
     - 1.012
     - 0.60
     - 9.06
     - 8.59
     - 0.88
     - 816, 780 at 3.6 V

The CI run on the schematic, with ``en`` at 350 ns, read 0.42, 0.39 and 1.29 mV after trim,
9.41, 9.88 and 9.07 dB of gain and 0.95, 1.27 and 0.88 V of highest Vce at tt, ss_cold and ff_hot.
Because ff_hot is already at 3.6 V, its second run repeats the first.

Every row that ``whole`` feeds is met at every corner: gain at least 8 dB, offset after trim at
most 6 mV, calibration within 1.5 us, highest Vce at most 1.5 V and supply current at most 10 mA
at tt. The early enable costs two clock cycles of calibration time, because ``en`` is
synchronised only after the reset synchroniser has released. The highest Vce at ss_cold is the gm
pair at the end of the ramp. It reads 1.37 V with the DAC bias as it was and with a 10 ps step
too, so it follows the present core and not the changes here. The 1.27 V of the earlier CI run was
read on the schematic.

You run the early enable with ``signoff sim signoff/orpine_mixer.toml whole --corner CORNER``
(one run at the corner's supply and one at 3.6 V) and the late enable with ``signoff sim
signoff/orpine_mixer.toml whole --corner CORNER --at t_enable=350n``. The ``--at`` value reaches
``t_enable`` and, through it, the second reset and the stop time. The late runs above were taken at
the corner's own supply only.

Run time
~~~~~~~~

A run covers 1.335 us instead of 1.46 us, and ngspice's truncation tolerance, which it lowers
to 1 in any deck with XSPICE devices, is set back to 7 with ``xtrtol``, with a maximum step of
20 ps. A 300 ns run at tt then took 143 s against 306 s with the earlier settings, and its
supply current and IF differed from them by under 1%. A run still takes 730 to 1400 s, above the
480 s aimed at. The step is held at its maximum almost everywhere, so a longer step is the
remaining lever, and it costs accuracy. In the trim search deck a 20 ps step already moved the
LO-averaged offset by 0.19 mV. The 20 ps points also read the 2.45 GHz RF amplitude 0.06 dB low
through the linear interpolation of the post script's Fourier sum, against 0.02 dB at 10 ps, so
the gain reads about 0.05 dB higher than before. The comparator's 128 preamplifier instances are
most of the circuit's npn13G2 devices.

Garbled waveforms with a step above the print step
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first run of the faster bench read ``vce_max_v`` of 1380 V and a supply current of thousands
of amperes. The deck kept ``.options interp`` with a 10 ps print step and a 20 ps maximum step,
and ngspice's interpolation wrote garbage once the internal step passed the print step. The same
run without ``interp`` matched the 10 ps reference. The bench writes the simulated points
instead.

Calibration timing
------------------

The calibration logic decides one bit a clock cycle. Each rising edge of the search takes the
comparator's decision and sets the next trial bit. The DAC and the IF settle while the clock is
high, and ``cmp_clk`` is high for the low half that follows, so the comparator precharges for
25 ns with the new code at its inputs, regenerates on the falling clock edge and holds its
decision in its NAND latch until the next rising edge. SETTLE lasts one cycle. The earlier logic
spent two cycles a bit, with ``cmp_clk`` high for a whole cycle, after four cycles of SETTLE.

.. list-table::
   :header-rows: 1

   * - Rising edge
     - Logic
     - Low half after the edge
   * - start
     - ``mute`` and ``cmp_en`` rise, code at mid-scale, SETTLE
     - no pulse
   * - start + 1
     - search begins
     - pulse for bit 5
   * - start + 2 to start + 6
     - bit 5 to bit 1 decided, next trial bit set
     - pulse for bit 4 to bit 0
   * - start + 7
     - bit 0 decided, ``done`` rises, ``mute`` and ``cmp_en`` fall
     - no pulse

The start edge is the third rising edge after ``en`` rises, or the fifth after reset is released
with ``en`` high, so ``done`` rises on the 10th edge after a late ``en`` and on the 12th after an
enable at the end of the supply ramp. At 20 MHz that is 0.46 and 0.56 us, against 0.91 and
1.01 us before. Lowering ``en`` mid-search still restores the last finished code, and ``mute``,
``cmp_en`` and ``done`` behave as before.

``cmp_clk`` is the AND of the inverted clock with a flip-flop that changes only on rising edges.
The flip-flop changes while the clock is high and the AND output is held low, so ``cmp_clk``
carries whole low halves and no partial pulse. Yosys maps the gate to one AND-NOT cell, and the
synthesised netlist passes the logic bench and the reset test. The logic bench checks the level of
``cmp_clk`` in both halves of every cycle, that each pulse lasts exactly the low half and that the
code has held for a half cycle before it, and ``make logic-demo`` counts six pulses of 25 ns through
d_cosim.

One SETTLE cycle is enough. In the tt run below, 25 ns after ``mute`` rose, the IF averaged over
10 LO periods had settled to within the 10 MHz ripple of about 0.3 mV that the muted carrier
leaves, and the first pulse comes 75 ns after ``mute``. The 28 mV step that follows the first
decision was within 0.2 mV of its final value when the next pulse came, 25 ns after the code
changed. The search now ends before the supply current has settled, but the differential offset
that it trims has. The early and the late
enable end on the same code, and so does the earlier logic, whose last decision came 1.01 us
after the ramp. The offsets after trim agree with its CI run to 0.01 mV at every corner.

The comparator's clock is now high and low for 25 ns, where the Trim DAC and comparator notes
(section Comparator) ask for at least 50 ns each. With it the comparator ends on the same codes
at every corner in the runs below. A scratch deck of the comparator and the bias block alone
(schematic, inputs from 500 ohm at a common mode 1 V below vcc, the input changed at each falling
clock edge) shows what the shorter halves cost. With 25 ns halves, tt and ff_hot decided 50 uV
correctly after 60 mV of the opposite sign in the cycle before. At ss_cold, 150 uV after 60 mV
and 50 uV after 15 mV were decided correctly, but 100 uV after 60 mV and 50 uV after 30 mV were
not. With 50 ns halves every corner decided 50 uV after 60 mV. At ss_cold the comparator
therefore carries about 0.2% of the previous input into the next decision. That is the same order
as the 0.2 mV left of a 28 mV DAC step, and far below the 1.8 mV step of the DAC and the
comparator's offset budget of 2.3 mV. A residue within that margin can end the search one code
away.

Supply current and the length of the run
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The bench was first shortened with the calibration: the second reset 0.73 us after the enable
and the end 55 ns later, which keeps the windows after ``done`` and after the second reset. Run
that way at tt, ss_cold and ff_hot with ``signoff sim signoff/orpine_mixer.toml whole --corner
CORNER`` (381 to 653 s a run), it read the same offsets and gains as the runs below. But the
trimmed window then lies 0.61 to 0.71 us after the ramp, where the supply current is still
rising, and it read 8.28, 8.01 and 8.54 mA against the settled 8.38, 8.19 and 8.59 mA, with a
power-up settling time of 0.55 to 0.56 us that was only the end of the calibration.

The post script therefore reads the supply current over the last IF period before the second
reset, and it fails the run unless that period differs from the one before it by less than 0.1%,
a tenth of the settling band. For an enable at the end of the ramp the reset must stay at
1.28 us, where ss_cold reads 0.09%, so a run covered 1.335 us. A run took 616 to 1068 s,
against 724 to 1318 s in the CI run of the earlier logic, with the KLU solver (``.options klu``)
and a different load on the machine.

The slow part of the settling was the follower sinks' gate filter. Its 20 kohm fed 2 pF of
decoupling and about 3.4 pF of sink gate, a time constant near 130 ns, and the sinks carry 5.2 mA
of the 8.4 mA. The filter now has 5 kohm like the tail's, which still puts more than 50 dB
between the reference and an LO kicked back through the sinks' Cgd, and the LO reaches the shared
gate only as its common-mode harmonics. The power-up settling time fell to 0.31 us at tt and
0.33 us at ss_cold, the supply current then drifts by under 0.003% into its window with the
second reset 0.83 us after the enable, and a run covers 0.985 us. With ``signoff sim
signoff/orpine_mixer.toml whole --corner CORNER`` (extracted core, 2026-12-25) tt read 9.417 dB,
0.474 mV after trim, 8.380 mA and 1.026 V of highest Vce (1.056 V at 3.6 V), and ss_cold read
9.962 dB, 0.449 mV after trim and 1.252 V (1.369 V at 3.6 V). The Vce at tt is 0.07 V above the
earlier bias, because the faster sinks pull the follower emitters down sooner during the ramp.

Results
~~~~~~~

The figures come from ``signoff sim signoff/orpine_mixer.toml whole --corner CORNER`` and, for the
late enable, ``signoff sim signoff/orpine_mixer.toml whole --corner ss_cold --at t_enable=350n``,
on 2026-12-24. signoff labels them "on the schematic", which is a known fault of its labels. The
configuration gives the core its layout, so the core is extracted from ``build/layout/core.gds``
and the other blocks are schematic. The wall time is that of one ngspice thread on eight cores
shared with other simulations.

.. list-table::
   :header-rows: 1

   * - Corner
     - Enable (ns)
     - Offset before trim (mV)
     - Offset after trim (mV)
     - Calibration (us)
     - Supply settling (us)
     - Gain (dB)
     - Supply current (mA)
     - Highest Vce at 3.6 V (V)
     - Wall time (s)
   * - tt
     - 100
     - -1.40
     - +0.48
     - 0.562
     - 0.69
     - 9.41
     - 8.38
     - 0.97
     - 616, 618 at 3.6 V
   * - ss_cold
     - 100
     - -1.32
     - +0.44
     - 0.563
     - 0.76
     - 9.96
     - 8.19
     - 1.38
     - 1016, 735 at 3.6 V
   * - ss_cold
     - 350
     - -1.32
     - +0.43
     - 0.463
     - 0.77
     - 9.96
     - 8.19
     - 1.38
     - 1068, 855 at 3.6 V
   * - ff_hot
     - 100
     - -1.40
     - +0.48
     - 0.562
     - 0.61
     - 9.01
     - 8.59
     - 0.88
     - 630, 619 at 3.6 V

Every row that ``whole`` feeds is met at every corner. Against the CI run of the earlier logic,
with the trimmed window now 0.45 us earlier, the gain reads up to 0.01 dB lower and the offset
after trim 0.01 mV higher. The offset before trim, the supply current, the highest Vce and the
settling times are the same to the digits shown, apart from the settling at ss_cold (0.76
against 0.77 us).

Trim search run time
--------------------

The trim search spent most of its time in its two LO transients and its 15 bisection
transients. Each LO transient now starts its average at 25 ns and takes 10 LO periods. The IF
settles from the operating point with a time constant of about 4 ns, and at tt this read
0.014 mV below the earlier 50 periods from 40 ns. The step stays at 10 ps. The comparator's trip
point is bisected in 11 steps over 12 mV of IF on either side of the balance computed from the
operating point and a 10 uA probe, with the clock rising at 5 ns and the decision read at 20 ns.
Every trial starts from its operating point, so nothing needs the earlier 40 ns of settling.

Run on the same mismatch sample (tt, seed 3), the earlier deck read a comparator offset of
-1.447 mV, code 34 and -2.341 mV after trim in 144 s, and the present one -1.471 mV, code 34 and
-2.363 mV in about 110 s. A sample now takes 105 to 115 s of one thread, short of the 60 s aimed
at. The two LO transients take about 60% of it, the 11 trials about 20% and the DC points most
of the rest.

The table gives three samples a corner from ``signoff sim signoff/orpine_mixer.toml trim_search
--samples 3 --corner CORNER`` (extracted core). Every sample passed.

.. list-table::
   :header-rows: 1

   * - Corner
     - Sample
     - Code
     - Before trim (mV)
     - After trim (mV)
     - Comparator offset (mV)
     - LSB (mV)
     - DNL at the major carry (mV)
   * - tt
     - 1
     - 32
     - +0.64
     - +0.60
     - -0.24
     - 1.871
     - -0.12
   * - tt
     - 2
     - 29
     - -4.40
     - +1.33
     - +0.69
     - 1.902
     - -0.03
   * - tt
     - 3
     - 34
     - +1.52
     - -2.36
     - -1.47
     - 1.892
     - -0.19
   * - ss_cold
     - 1
     - 34
     - +2.72
     - -0.82
     - -0.19
     - 1.756
     - -0.12
   * - ss_cold
     - 2
     - 29
     - -4.41
     - +0.96
     - +0.53
     - 1.785
     - -0.02
   * - ss_cold
     - 3
     - 36
     - +5.45
     - -1.76
     - -1.20
     - 1.778
     - -0.19

Shorter benches and the KLU solver
----------------------------------

The transient benches named ``klu`` on their ``.options`` line for a time (see the end of this
section for why they no longer do). On the extracted core at tt,
KLU gave the same figures as ngspice's default sparse solver to six digits in conversion (gain
9.37509 dB), two_tone (IIP3 -0.75881 dBm), trim_search (two samples, every printed figure) and a
whole 1.335 us ``whole`` run (gain 9.41712 dB, 0.46954 mV after trim), and took 7 to 25% less
time. The runs were copies of the decks that ``signoff sim`` wrote, run by hand on the machine
with other runs beside them.

The conversion and mute benches stop at 150 ns and read one IF period from 50 ns, and two_tone
stops at 250 ns and reads one 5 MHz period from 50 ns. Every tone of the conversion stimulus
completes whole periods in 100 ns, and the IF settles with a time constant near 4 ns. Read from
the same 300 ns waveforms at tt, the shorter windows moved the gain from 9.37509 to 9.37523 dB,
the muted IF from 0.25372 to 0.25391 mV and the IIP3 from -0.75477 to -0.75881 dBm. The two-tone
bench keeps its 5 ps step, because 10 ps moved the IIP3 by 0.07 dB.

A longer step does not help ``whole``. At tt the step sits at its 20 ps maximum, and at ss_cold
truncation error holds it near 9 ps once the calibration starts, at both settings. A 40 ps
maximum took longer than 20 ps at tt, and raising ``xtrtol`` from 7 to 15 at ss_cold removed
only 12% of the points. ``perf`` on a 120 ns run at tt put about a third of the time in the
PSP103 evaluation of the MOS devices. A copy of the deck with the comparator's 128 preamplifier
instances cut to 16 (a cost probe, since the pair needs its 64 draws a side for matching) ran a
fifth faster.

KLU did not always find the operating point that the sparse solver finds. With R_E at 135 ohm and
the loads at 1.35 kohm (section Stretch gain), the conversion deck on the schematic core at
hot_wcs stopped with "Transient op failed, timestep too small" after gmin and source stepping,
and the same deck without ``klu`` ran to the end. The model bench's held transconductor deck
failed the same way at ff_hot with R_E doubled (section Verilog-A model). Then the two-tone
deck on the extracted core at cold_bcs failed in the same way. A bench that cannot find its
operating point at a corner that the specification allows is of no use there, so every bench and
every deck of the model bench runs on ngspice's default sparse solver again, and the time that
KLU saved is given back (the README's table of CPU time is from a run without it).

Trim DAC and comparator in the noise estimate
---------------------------------------------

The ``noise`` testbench holds the core at each switched LO state and runs ``.noise`` at the RF,
and the post script combines the two states with the quad's transition noise (the LPTV estimate).
The trim DAC and the comparator hang on the IF nodes in the product, but the testbench left them
out. Their long-channel DAC sources carry 46 uA, and the comparator preamplifier stays biased with
its clock gated off after calibration.

The testbench now places the DAC at mid-scale (code 32, mute low) and the idle comparator on the
IF nodes of the core that it measures. Read at 2.45 GHz, the two blocks add a differential noise
current of 3.7e-23 A^2/Hz at tt, which is more than the loads' own 2.6e-23 A^2/Hz. At 10 MHz
they add 3.4e-24 A^2/Hz, about an eighth of the loads. At the RF the capacitance at the DAC
cascode sources lets the cascodes' own noise through, and the preamplifier's input capacitance
passes its base-resistance and collector noise into the IF nodes. Neither reaches the IF output,
because both blocks sit after the switches. The testbench therefore measures the two blocks
again on a copy whose IF nodes are held at their DC level, at 10 MHz and at 2.45 GHz, and moves
their share of each state's output noise from the RF figure to the IF figure. The copy reads the
same 3.7e-23 A^2/Hz at 2.45 GHz as the difference between the testbench with and without the
blocks, and it prints both currents (``dac_comparator_if_a2``, ``dac_comparator_rf_a2``).

The noise figures below come from ``signoff sim signoff/orpine_mixer.toml noise --corner
CORNER`` on the extracted core, run on the testbench without the two blocks, with them read at
the RF, and as it is now. The specification's stretch limit is 14 dB.

.. list-table::
   :header-rows: 1

   * - Corner
     - Without DAC and comparator (dB)
     - With them, read at the RF (dB)
     - With them, moved to the IF (dB)
     - DAC and comparator at the IF (A^2/Hz)
   * - tt
     - 14.37
     - 14.83
     - 14.42
     - 3.4e-24
   * - ss_cold
     - 13.67
     - 14.16
     - 13.71
     - 2.9e-24
   * - ff_hot
     - 14.70
     - 15.11
     - 14.74
     - 3.8e-24

The estimate rises by 0.04 to 0.05 dB. The stretch row stays missed at tt and ff_hot, and it is
met at ss_cold.

Trim readback and production load
---------------------------------

Besides the search, the calibration logic reads back the code in use on ``trim_code`` and lets a
production test load a code of its own. ``trim_code`` holds the last finished code: mid-scale
(32) after reset, then the result of the last calibration that ran to its end or the last code
loaded. A search leaves it alone until its last decision, so you can sample it at any time and
always get a code that the DAC has held. An aborted search leaves it where it was, as it does the
DAC.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ``trim_load``
     - input
     - load request, synchronised in two flip-flops like ``en``, which loads on its rising edge
   * - ``trim_in[5:0]``
     - input
     - code to load, sampled without a synchroniser
   * - ``trim_code[5:0]``
     - output
     - code in use after the last calibration or load, mid-scale after reset
   * - ``trim[5:0]``
     - output
     - code on the DAC, which is the trial code during a search
   * - ``done``
     - output
     - set at the end of a calibration or a load, cleared when a calibration starts and by reset

A load takes effect on the third rising clock edge after ``trim_load`` rises, the same delay as the
start of a calibration after ``en``. On that edge ``trim`` and ``trim_code`` take ``trim_in``,
``done`` is set, and ``mute``, ``cmp_en`` and ``cmp_clk`` are released, so a load ends in the same
state as a finished calibration. A load during a search aborts the search on that edge. If ``en``
and ``trim_load`` rise together, the load wins and no search starts, and ``en`` must fall and rise
again to calibrate. Only the rising edge of ``trim_load`` loads: holding it high loads once, and
holding it high through a reset loads again after the release.

Keep ``trim_load`` high for at least two clock cycles, so that the synchroniser sees it. Because
``trim_in`` has no synchroniser, it must be steady from the rising edge of ``trim_load`` until
``trim_code`` shows the new code.

In the whole circuit the three ports are pins of ``orpine_mixer`` (``trim_load``, ``trim_in0`` to
``trim_in5`` and ``trim_code0`` to ``trim_code5``), each through a kit buffer and a bridge like the
other logic pins. The ``whole`` testbench holds ``trim_load`` low with code 22 on ``trim_in``.
Its post script reads the DAC code and ``trim_code`` in the window after calibration and in the
window after the second reset, prints the code read back after calibration (``trim_code``) and
the number of windows in which the two differ (``readback_errors``), and fails the run unless that
number is 0.

The logic testbench checks ``trim_code`` at every clock edge of every search, abort and load. It
loads all 64 codes while idle and then changes ``trim_in`` under a high ``trim_load``, loads at
every edge of a search and after its end, raises ``en`` and ``trim_load`` together, loads with
``en`` held high after ``done``, and resets after a load and with ``trim_load`` held high. A
calibration and an abort follow the loads, to check that the loaded code is the one restored. The
reset test drives ``trim_load`` and ``trim_in`` through unknown, low and high in reset, loads with
``trim_in`` unknown before and after, and counts unknown bits on ``trim_code`` too. ``make
logic-check`` (Icarus 13) printed:

.. list-table::
   :header-rows: 1

   * - Bench
     - Calibrations
     - Loads
     - Checks
     - Result
   * - ``tb_cal_sar``
     - 446
     - 76
     - 86339
     - ``failures = 0``
   * - ``tb_reset``
     -
     -
     - 324
     - ``reset_unknowns = 0``

Planted logic fault
~~~~~~~~~~~~~~~~~~~

``tests/faults/readback_from_trial.patch`` takes ``trim_code`` from ``trim``, the register that
drives the DAC, in place of the last finished code. The two agree whenever the logic is idle, so
a readback checked only after ``done`` would pass. During a search ``trim_code`` then shows the
trial codes. On a patched copy of the tree, ``signoff sim signoff/orpine_mixer.toml logic``
printed ``failures = 2830`` and ``reset_unknowns = 0``, so the ``logic_bench`` row was missed. The
``[[fault]]`` entry of ``signoff/orpine_mixer.toml`` expects exactly that row to fail.

Whole circuit with the new pins
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff sim signoff/orpine_mixer.toml whole --corner tt`` (extracted core, 2026-12-25, one
ngspice thread, 1032 s for both runs) read the same figures as before the new pins: 9.417 dB of
gain, 0.474 mV after trim and 1.405 mV before, 0.562 us of calibration, 8.380 mA, 0.308 us of
power-up settling, and a highest Vce of 1.026 V (1.056 V in the run at 3.6 V). Both runs read
back code 31 after calibration with ``readback_errors = 0``. The simulated time is unchanged.

Calibration logic flow
----------------------

``flow/run_flow.sh`` takes ``logic/cal_sar.sv`` through the stock OpenROAD flow of the platform
ihp-sg13g2 (OpenROAD-flow-scripts in ``$FLOW_HOME``), from synthesis to a routed GDS, and then runs
the kit's maximal KLayout deck on that GDS. It builds in ``build/flow``, which it empties first,
and starts the flow's make there, because some steps write into the folder they start in.
``flow/flow_report.py`` runs the script and prints the figures of the ``flow`` bench from the
flow's own reports. It fails when the flow fails or when a report, a section or a figure is
missing. You run it with ``signoff sim signoff/orpine_mixer.toml flow``, or read the reports of the
last run again with ``python3 flow/flow_report.py --reports-only``.

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
     - Reason
   * - ``CORNERS``
     - ``slow fast``
     - the platform's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) libraries, so that the flow
       repairs and reports both
   * - ``HOLD_SLACK_MARGIN``
     - 0.1 ns
     - margin for hold repair
   * - derate (``flow/constraint.sdc``)
     - 0.95 early, 1.05 late
     - on cells and nets, data and clock
   * - clock (``flow/constraint.sdc``)
     - 50 ns, 0.2 ns setup and 0.05 ns hold uncertainty
     - the 20 MHz clock
   * - ``CTS_CLUSTER_SIZE``, ``CTS_BUF_DISTANCE``
     - 8, 100 um
     - the library's fanout limit of 8 applies to the clock tree too
   * - ``SKIP_CTS_REPAIR_TIMING``, ``POST_CTS_TCL``
     - 1, ``flow/post_cts.tcl``
     - the hook reads the constraints again once the tree is built, so that the port delays count
       from the mean clock arrival at the registers, and then repairs and legalises
   * - ``MAKE_TRACKS``
     - ``flow/make_tracks.tcl``
     - Metal1 to Metal5 on the cells' pitches of 0.48 um across and 0.42 um up
   * - ``FASTROUTE_TCL``
     - ``flow/fastroute.tcl``
     - a global routing layer adjustment of 0.3
   * - ``FILL_CELLS``
     - ``sg13g2_fill_1 sg13g2_fill_2``
     - no decap cells, which can break M1.b
   * - ``CORE_UTILIZATION``, ``PLACE_DENSITY``
     - 30 %, 0.60
     -
   * - ``SYNTH_HDL_FRONTEND``
     - ``slang``
     - the same SystemVerilog front end as ``make logic-synth``

The port budgets count from the mean clock arrival at the registers (``at_mean_arrival`` of
``/opt/signoff/sdc.tcl``). Inputs are driven by ``sg13g2_buf_4`` and outputs load 10 fF.

.. list-table::
   :header-rows: 1

   * - Ports
     - Budget
     - Reason
   * - ``cmp``
     - input delay 0 to 30 ns
     - the comparator decides on the falling clock edge, 25 ns into the cycle
   * - ``en``, ``rst_n``, ``trim_load``, ``trim_in``
     - input delay 0 to 30 ns
     - synchronised, or held steady while they are read
   * - ``trim``, ``trim_code``, ``mute``, ``cmp_en``, ``done``
     - output delay 0 to 45 ns
     - the DAC and the comparator settle in the high half of the clock, and the logic gets 5 ns
       of it

``cmp_clk`` carries a ``-combinational`` generated clock on its port, so that OpenSTA traces its
latency through the gate and not through the enable's register. OpenSTA infers a clock gating
check only where the gated clock reaches a register, and ``cmp_clk`` leaves through a port, so
the gate would go unchecked. ``flow/clock_gate.tcl`` therefore finds the gate from the port,
through the output buffer, and holds its enable input to its clock input with two data checks:
the enable must settle 0.1 ns before the falling clock opens the gate and must not change until
0.1 ns after the rising clock that closes it has arrived. Two multicycle paths put these checks
on the right edges. OpenSTA warns that the enable pin is not a valid endpoint each time it reads
them, but applies them, and both checks appear in the timing of the gate's pins.

The density rules of the deck are left out (``densityRules=false``), because they judge the
fill of a whole chip (global density and 800 by 800 um windows). signoff's own block DRC leaves
them out too unless it is asked for them. With them, the platform's minimal deck marks each of
the 15 density rules once (Activ, GatPoly, Metal1 to Metal5, TopMetal1 and TopMetal2, and their
fill rules), and nothing else.

The figures below are from ``signoff sim signoff/orpine_mixer.toml flow --out /tmp/flow_check``
(2026-12-25), with two threads on a machine shared with other runs. ``violations`` adds the
detailed router's DRC violations, the nets that break the antenna rule and the KLayout DRC
items. The cell count leaves out the filler cells.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Worst setup slack, slow and fast corners
     - 4.26 ns (``trim[5]`` against its 45 ns output delay, at the slow corner)
   * - Worst hold slack, slow and fast corners
     - 0.10 ns (``trim_in`` into the ``trim_code`` register, at the fast corner)
   * - Routing, antenna and DRC violations
     - 0, 0, 0
   * - Clock gate checks on ``cmp_clk``
     - 23.39 ns setup (slow), 0.29 ns hold (fast)
   * - Cells without fillers
     - 230, of which 34 registers, 13 clock buffers and 43 timing repair buffers
   * - Standard cell area
     - 3622 um2, 36 % of the core
   * - Run time
     - 137 s wall, 155 s CPU, of which the KLayout deck took 54 s

The clock gate figures were read from the final database in an OpenROAD session of its own. The
routed netlist (``6_final.v``) also passed the logic testbench and the reset test in Icarus with
the kit's cell models, run by hand (``failures = 0``, ``reset_unknowns = 0``).

Verilog-A model
---------------

``model/orpine_mixer.va`` describes the analog blocks between the pins in continuous time: a
limited transconductor, a quad that switches as a smooth function of the LO at its bases, the
loads with their pole, the trim DAC and the supply current. ``model/mixer_model.spice`` wraps it in
a subcircuit named ``mixer_analog`` with the ports of the transistor netlist, so the conversion
stimulus drives the model with the same sources and loads. The reference input and the comparator
output only get a DC path there. OpenVAF compiles the model, and a testbench loads it with
``pre_osdi orpine_mixer.osdi`` in its control section and instantiates it as an ``N`` device.

Equations
~~~~~~~~~

The model computes, with every logic input read against half of ``vdd_logic``::

   v_rf   = V(rf_p, rf_n)
   v_lo   = lo_gain * V(lo_in_p, lo_in_n)
   i_lim  = sqrt(gm^3 / (3 k3))
   i_rf   = (1 - mute) i_lim tanh(gm v_rf / i_lim)        (gm v_rf - k3 v_rf^3 for small v_rf)
   i_if   = i_rf tanh(v_lo / v_switch)
   code   = trim0 + 2 trim1 + 4 trim2 + 8 trim3 + 16 trim4 + 32 trim5

   sunk at if_p   i_quad + (i_if + i_offset)/2 + i_unit (code + (1 - mute)/2)
   sunk at if_n   i_quad - (i_if + i_offset)/2 + i_unit (63 - code + mute/2)

Each IF node has ``r_load`` to vcc and ``c_load`` to vss, each RF pin ``r_rf`` and ``c_rf`` to
vss, each LO pin ``r_lo`` and ``c_lo`` to vss, and ``i_rest`` flows from vcc to vss beside the
loads. The half step follows the mute as in the trim DAC, and the mute removes the RF current
entirely.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ``rf_p``, ``rf_n``
     - in
     - RF pins
   * - ``lo_in_p``, ``lo_in_n``
     - in
     - LO pins, ahead of the LO buffer
   * - ``if_p``, ``if_n``
     - out
     - IF nodes
   * - ``mute``
     - in, 1.2 V logic
     - RF mute, which also steers the DAC half step
   * - ``trim0`` to ``trim5``
     - in, 1.2 V logic
     - DAC code
   * - ``vcc``, ``vdd_logic``, ``vss``
     - supply
     - analog supply, logic supply (threshold only, no current), ground

Parameter extraction
~~~~~~~~~~~~~~~~~~~~

The ``model`` bench of ``signoff/orpine_mixer.toml`` (``benches/model.py``) fits every parameter
at the corner that it runs at. Three decks run through the corner's header and netlist, so the
core is the extracted one, and none of them is the conversion itself.

.. list-table::
   :header-rows: 1

   * - Parameters
     - Testbench
     - Extraction
   * - ``r_load``, ``c_load``
     - analog blocks at code 32, no bench load, AC test current between the IF nodes from 1 to
       40 MHz
     - least-squares fit of one R and C per node
   * - ``i_offset``, ``i_unit``, ``i_quad``
     - the same blocks, DC points at codes 0, 32 and 63, mute low
     - sink currents through ``r_load``, their difference fitted against 2 code - 62.5 and their mean
   * - ``i_rest``
     - the DC point at code 32
     - supply current less the two load currents
   * - ``gm``, ``v_switch``
     - core and bias, IF nodes held at 0.68 vdd, quad bases held 4 to 150 mV either side of
       ``vb_lo`` through 25 ohm, AC from the RF pins at 2.45 GHz
     - differential collector current over pin voltage at each hold, fitted with
       gm tanh(v/v_switch)
   * - ``r_rf``, ``c_rf``
     - the AC point at the largest hold
     - pin current over pin voltage
   * - ``k3``
     - the held core with two tones at 2.45 and 2.50 GHz, -25 dBm each, 21 ns transient
     - IM3 at 2.40 GHz over the fundamental gives the limit voltage v_lim of the tanh, and
       k3 = gm / (3 v_lim^2)
   * - ``lo_gain``, ``r_lo``, ``c_lo``
     - LO buffer into the core, the stimulus' LO, 4.1 ns transient
     - fundamentals over two LO periods after eight: base over pin amplitude, pin current over
       pin voltage

The limit is fitted at the two-tone row's level alone. Between -25 and -19 dBm a tone the
degenerated pair's IM3 grew by 13.2 dB at tt, faster than any tanh, so a fit over both levels
missed either one by 9%. The IF load sweep stops at 40 MHz because the rsil loads are
distributed, and the IF conductance rises by 9% at 100 MHz.

The bench then compiles the model in its run folder, runs the conversion stimulus on it with a
2 ps step and on the transistors with the conversion bench's 10 ps step, and reads both gains
over 50 to 150 ns as the ``conversion`` post script does. The model's tanh switching turns within
about 15 ps, so a 10 ps step read its gain 0.09 dB low at tt, while 1 ps reads 0.003 dB above
2 ps. The transistors at 5 ps read 0.003 dB below 10 ps. The bench prints ``gain_db`` (model),
``transistor_gain_db``, ``gain_error_db`` (the magnitude of their difference) and every fitted
parameter. It fails on any ngspice error, an unread or non-finite figure, or a fit that misses
its data (3% rms for the quad sweep and the load, 5% for the two-tone limit).

The bench's decks run on ngspice's default sparse solver. In the CI run of 2026-12-25 on a clean clone of a9ee4f1, the planted ``emitter_width``
fault (R_E doubled) left the ``model`` bench without a figure at ff_hot: its operating point at
the largest hold (150 mV a side) failed under KLU, after gmin and source stepping, and the
fault was not counted as caught. The sparse solver finds that point, and the deck takes 12 s
either way. A copy of the faulted tree then read 4.84 dB of model gain at ff_hot (missed, as the
fault should), and the unfaulted tree read 9.509 dB model and 8.995 dB transistor gain there,
the figures of ``make model`` with R_E at 150 ohm and the loads at 1.25 kohm (``signoff sim
signoff/orpine_mixer.toml model --corner ff_hot``, both runs). The other decks of the bench went
back to the sparse solver as well, for the reason of the section Shorter benches and the KLU
solver.

Results
~~~~~~~

The figures below come from ``make model`` (2026-12-25, with R_E at 135 ohm and the loads at
1.35 kohm, every deck on the sparse solver), which runs ``signoff sim
signoff/orpine_mixer.toml model --corner CORNER`` for the three corners side by side. The core was
extracted from ``build/layout/core.gds`` in these runs, with the other blocks schematic, although
signoff labels the rows "on the schematic". You can repeat one corner with the virtual environment
on the path, since the bench imports scipy::

   PATH=$PWD/build/venv/bin:$PATH signoff sim signoff/orpine_mixer.toml model --corner tt

.. list-table::
   :header-rows: 1

   * - Corner
     - Model gain (dB)
     - Transistor gain (dB)
     - Model minus transistors (dB)
     - Bench time (s)
   * - tt
     - 11.09
     - 10.57
     - +0.53
     - 115
   * - ss_cold
     - 11.61
     - 11.12
     - +0.50
     - 139
   * - ff_hot
     - 10.67
     - 10.16
     - +0.51
     - 117

The bench time is the CPU time of one ngspice thread a deck, with the three corners running
together on eight cores beside seven crossing runs. The transistor conversion takes most of it,
the block decks about 15 s and the model 2 s. The transistor gains equal those of the ``conversion`` bench. The ``model_gain``
row (at least 8 dB) and the ``model_agreement`` row (at most 1 dB) are met at every corner.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
   * - gm (mS)
     - 4.93
     - 5.67
     - 4.65
   * - k3 (mA/V^3)
     - 13.9
     - 20.9
     - 11.6
   * - v_switch (mV)
     - 53.6
     - 41.5
     - 64.4
   * - lo_gain
     - 0.771
     - 0.771
     - 0.771
   * - r_load (ohm)
     - 1370
     - 1235
     - 1402
   * - c_load (fF)
     - 1151
     - 1288
     - 1023
   * - i_quad (mA)
     - 0.601
     - 0.583
     - 0.616
   * - i_unit (uA)
     - 0.828
     - 0.853
     - 0.808
   * - i_rest (mA)
     - 6.66
     - 6.54
     - 6.80
   * - r_rf (ohm), c_rf (fF)
     - 1314, 257
     - 1433, 256
     - 1217, 260
   * - r_lo (ohm), c_lo (fF)
     - 5306, 40.2
     - 6409, 42.8
     - 4276, 37.1

``v_switch`` stays within 5% of 2 V_T at each corner's temperature. The systematic offset
``i_offset`` is under 15 nA. On the conversion stimulus the model draws 8.40, 8.21 and 8.61 mA
from the supply against 8.36, 8.17 and 8.57 mA for the transistors.

The model reads 0.5 dB high at every corner because its quad is quasi-static. The fitted switching
slope holds the RF response of each held LO state, and the LO at the bases is a clean sine (its
third harmonic is 0.8% at tt), so the quasi-static conversion factor of the real waveform equals
that of the sine. A scratch deck at tt that drove the quad from the LO buffer with a 40 MHz RF
tone read its LO sidebands 3% above the quasi-static figure, so the LO's own speed is not what the
model misses. What remains is the 2.45 GHz current at the quad emitters through each switching
instant, where the emitter node's time constant is of the order of the 15 ps transition.

Planted fault
~~~~~~~~~~~~~

``tests/faults/emitter_width.patch`` draws the emitter resistors 1 um wide in ``circuit/gm.spice``
and ``layout/core.py``, so R_E doubles. The block decks see the lower transconductance and the fit
follows it, so the agreement row alone stays met. On a patched copy of the tree, after ``make
layout``, ``signoff sim signoff/orpine_mixer.toml model --corner tt`` read 5.14 dB on the
model and 4.58 dB on the transistors (0.56 dB apart), so the ``model_gain`` row
fails. That run doubled the former 150 ohm; the patch now doubles 135 ohm, and the CI run's
fault check is the record of it.

Records
~~~~~~~

``make model`` also runs the ``noise`` bench at each corner and then ``scripts/model_records.py``
on each fitted model, and it took 6 minutes on eight cores. It writes these files under
``model/records/``, each headed by comment lines (``#``) that name the command and the corner that
it comes from:

.. list-table::
   :header-rows: 1

   * - File
     - Contents
   * - ``fit_CORNER.csv``
     - the model card in SI units and every figure that the bench printed
   * - ``two_tone_CORNER.csv``
     - IF spectrum at each whole MHz from 1 to 40 MHz, tones at 2.450 and 2.451 GHz at -25 dBm
       each, LO at -9.49 dBm, 50 to 1050 ns
   * - ``lo_sweep_CORNER.csv``
     - gain, IIP3 (the worse of IM3 at 9 and 12 MHz) and the LPTV noise estimate for LO powers
       from -21.5 to -1.5 dBm in 2 dB steps
   * - ``failures.csv``
     - corners whose records could not be made

The noise column takes the ``noise`` bench's inputs at the corner and replaces the LO amplitude at
the quad bases by the model's, so at the stimulus' LO power it equals the ``noise`` bench's
estimate. The model's IM3 comes from the pair alone, because its quad is linear in the RF current,
so its IIP3 does not move with LO power. The model leaves out the mute depth, LO and RF
feedthrough, the offset that the LO makes at the IF, noise, and the supply and temperature within
a corner, since it is fitted again at each corner.
