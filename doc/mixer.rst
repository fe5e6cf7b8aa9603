Mixer
=====

orpine-mixer is a double-balanced Gilbert-cell downconversion mixer for a 2.45 GHz RF input, a
2.44 GHz LO and a 10 MHz IF, with a 6-bit trim of its differential IF offset. The RF input drives
a degenerated npn pair, the LO buffer's emitter followers switch the quad above it, and the IF
appears across rsil loads to ``vcc``. At power-up the calibration logic mutes the RF input, the
comparator watches the two IF nodes, and a successive-approximation search sets the trim DAC,
which then holds a differential current in the loads that cancels the offset. The bias block
makes every bias voltage from one 50 uA reference.

.. list-table::
   :header-rows: 1
   :widths: 22 34 44

   * - Block
     - Files
     - Page
   * - Core
     - ``circuit/gm.spice``, ``quad.spice``, ``core.spice``, ``layout/core.py``
     - Mixer core
   * - LO buffer
     - ``circuit/lo_buffer.spice``, ``layout/lo_buffer.py``
     - LO buffer
   * - Bias
     - ``circuit/bias.spice``, ``layout/bias.py``
     - Bias
   * - Trim DAC
     - ``circuit/trim_dac.spice``, ``layout/trim_dac.py``
     - Trim DAC
   * - Comparator
     - ``circuit/comparator.spice``, ``layout/comparator.py``
     - Comparator
   * - Calibration logic
     - ``logic/cal_sar.sv``, ``flow/``
     - Calibration logic

``circuit/mixer_analog.spice`` wires the analog blocks, and ``circuit/orpine_mixer.spice`` adds
the logic through kit standard cell buffers and bridges.

Analog top
----------

``layout/mixer_analog.py`` places the five drawn blocks as cells and wires the nets between them
by hand. The LO buffer, core, trim DAC and comparator stand on one vertical axis, from the bottom
edge, where the RF and LO inputs enter, to the top edge, where the IF, the comparator's output and
the logic pins leave. The bias block stands at the left, and each of its outputs runs on its own
Metal3 track in a channel beside the core to the left pin of the block that it feeds. vcc and vss
are 4 um and 8 um Metal5 rails down the right edge, with a substrate tie under vss, and a vss line
with its tie runs along the bottom edge under the bias block and the LO buffer.

.. image:: mixer_layout.png
   :width: 45%

The routes that matching depends on are mirror images about the axis:

- The LO buffer's Metal5 outputs lie under the core's LO pins, so each LO route is one TopMetal1
  riser, 10.5 um long on both sides. TopMetal1 starts above the buffer's edge, clear of the
  output caps' top plates.
- The IF lines run straight up on Metal5 from the core through the trim DAC's own through-lines,
  jog toward the axis to the comparator's inputs, and rise on TopMetal1 over the comparator to
  the top edge.
- rf_p and rf_n leave the core's bottom corners for the bottom edge on either side of the LO
  buffer. Every line that crosses one of them has a counterpart that crosses the other (the LO
  buffer's bias lines on the left, stubs of the vcc rail on the right).

The top is 341.0 um x 650.1 um. DRC and LVS of ``signoff/mixer_analog.toml`` compare it with
``mixer_analog`` and every block under it, and the whole top is extracted flat for its rows. The
table comes from ``signoff run signoff/mixer_analog.toml`` in ``.ci/run`` on a clean clone of
09cdb99 (2026-12-25, extracted analog top). In that run one supply-rejection sample (ff_hot,
sample 5) found no operating point within the time limit. The bench now seeds the comparator's
preamplifier nodes, and that sample read -52.2 dB (``signoff sim signoff/mixer_analog.toml psrr
--corner ff_hot --samples 5`` on 1c79078); the other 59 samples are those of the CI run.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Row (limit)
     - tt
     - ss_cold
     - ff_hot
   * - Conversion gain (at least 8 dB)
     - 10.62
     - 11.17
     - 10.20
   * - IF with the mute on (at most 0.87 mV)
     - 0.250
     - 0.279
     - 0.254
   * - Supply rejection, worst of 20 samples (at most -30 dB)
     - -41.1 (sample 17)
     - -40.6 (sample 17)
     - -41.3 (sample 17)
   * - LO at the IF pins (printed, uV)
     - 6.58
     - 6.77
     - 6.35

Supply current
--------------

The mixer draws 7.94 mA at 3.3 V and 27 C against the specification's 10 mA (``whole`` in the CI
run of 2026-12-26 on a clean clone of 8b9884e, record ``doc/records/signoff_orpine_mixer.csv``),
read after calibration, with the comparator off: it draws its tail and fold current only while
``cmp_en`` is high (Comparator, section Enable). In the CI run of e5bc771, when the comparator
still drew them after calibration, the mixer drew 8.36 mA; the LO followers' sinks took 5.2 mA
of it and the core's tail 1.2 mA.

Offset trim
-----------

The search mutes the RF input, so that a carrier present at the RF pins does not enter the trim,
and decides one bit a clock cycle (Calibration logic, section Calibration timing). The DAC's half
step sits on ``if_n`` while ``mute`` is high and moves to ``if_p`` when the search ends, so the
residue of the sign-only search is centred on zero.

Two benches judge the trim:

- ``whole`` runs the whole circuit with the logic through d_cosim. It ramps both supplies and the
  reference over 100 ns, releases reset and raises ``en`` at the end of the ramp, and lets the
  logic calibrate with a -30 dBm carrier at the RF pins. It reads the offset after trim and the
  gain over one IF period from 50 ns after ``done``. Its second reset, 0.74 us after the enable,
  puts the code back to mid-scale on the settled circuit and stops the carrier, and the offset
  before trim is read over whole LO periods after it.
- ``trim_search`` runs under mismatch, 12 samples a corner. It bisects the comparator's trip
  point in 11 steps over 12 mV of IF either side of the balance computed from the operating point
  and a 10 uA probe, runs the six-step search at the DC point with the LO's offset added, and then
  a transient at the chosen code, unmuted with the LO running. Each LO transient starts its
  average at 25 ns and takes 10 LO periods. It prints the comparator offset, the DAC step, the DNL
  at the major carry and the offsets before and after trim.

The figures below are from the CI run of 2026-12-26 on a clean clone of 8b9884e (``.ci/run``,
record ``doc/records/signoff_orpine_mixer.csv``), with every block extracted. The mismatch rows
give the worst of 12 samples, on the sign-off's seeds.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - Offset before trim, ``whole`` (mV)
     - printed
     - 0.70
     - 0.87
     - 0.46
   * - Offset after trim, ``whole`` (mV)
     - at most 6
     - 0.70
     - 1.00
     - 0.46
   * - Calibration time, ``whole`` (us)
     - at most 1.5
     - 0.562
     - 0.563
     - 0.562
   * - Offset before trim, ``trim_search``, worst sample (mV)
     - printed
     - 4.92
     - 12.69
     - 3.66
   * - Offset after trim, ``trim_search``, worst sample (mV)
     - at most 6
     - 1.41
     - 1.64
     - 1.34

``make corners`` runs ``trim_search`` and ``psrr`` again on seed 9137, so that the sign-off does
not hang on one draw. On seed 9137, before the comparator's dummy transistors were removed
(a2633c9, 2026-12-25), the worst sample after trim read 1.42 mV at tt and 1.01 mV at ss_cold, and
ff_hot sample 3 found no operating point in a trip-point step; with the dummies removed (cfd6124)
ff_hot samples 1 to 3 read at most 0.52 mV. The supply rejection's worst sample on seed 9137 read
-37.7 dB (ss_cold, a2633c9).

On the final netlists (every block extracted, ``signoff sim`` on 2026-12-25 with the decks of
2d2a8f3), seed 9137 gave these figures. ``psrr`` ran its 20 samples at every corner and every
sample met the row: the worst read -38.50 dB at tt, -37.70 dB at ss_cold (sample 3) and -38.79 dB
at ff_hot. ``trim_search`` ran its 12 samples at tt, and every sample met the row, the worst at
1.42 mV after trim. At ss_cold and ff_hot it ran on 2026-12-26 with the decks of 6183d68, which
go straight to gmin stepping and read the first seed's ss_cold samples to the digits printed in
the CI run of 63f2566. Every sample met the row, the worst at 1.01 mV after trim at ss_cold
(sample 6) and 1.38 mV at ff_hot (sample 5).

Power-up
--------

You can raise ``en`` as soon as the supplies and the reference have ramped, in 100 ns or longer,
and the LO is running at its stated drive (orpine-mixer datasheet, section Operating
conditions). With the LO off the quad sits balanced, and its own Vbe mismatch sets an IF offset
other than the one with the LO switching, so a calibration with the LO off fails the
specification's 6 mV offset row under mismatch. ``vb_dac`` settles
about 150 ns after the ramp (note *Bias: calibration enabled at the end of the ramp ended one code
away*), and in runs of 2026-12-24 with R_E at 150 ohm an enable at the end of the ramp and one at
350 ns ended on the same code at tt and ss_cold (``signoff sim signoff/orpine_mixer.toml whole
--corner CORNER`` and ``--at t_enable=350n``, extracted core). The ``--at`` value reaches
``t_enable`` and, through it, the second reset and the stop time.

The ``whole`` bench also prints ``powerup_settling_us``, the time from the end of the ramp until
the supply current, averaged over 10 LO periods, stays within 1% of its final value. The stretch
from ``done`` to the trimmed window is left out of that test, because releasing the mute steps the
supply current by up to 1% for about 20 ns. The supply current and its final value are read over
the last IF period before the second reset, and the run fails unless that period differs from the
one before it by less than 0.1% (note *Whole circuit: supply current read before it had
settled*).

The search ends before the supply current has settled, but the differential offset that it trims
has settled by then.

Benches
-------

The ``conversion``, ``whole``, ``mute``, ``two_tone`` and ``top_conversion`` decks and the model
bench's transistor conversion run on ngspice's KLU solver, which factors the 5585 equations of
the extracted blocks several times faster than the default sparse solver and gave the same
figures. Every other bench runs on the sparse solver: KLU lost the trim search's operating
points in 6 of 30 mismatch samples, and it breaks ``.noise`` (notes *CI: the sparse solver's
factoring ran CI over its time limit*, *Model bench: the emitter width fault ran past its time*
and *Benches: KLU lost operating points at the crossings*).

On the extracted blocks ngspice's plain Newton start fails at every operating point, each of
which then falls back to gmin stepping. The trim search, the supply-rejection and model benches,
which compute many operating points, set ``noopiter`` and go to gmin stepping at once. That saved
about 17 s an operating point at ss_cold, and it let the trim search's sample 12 at ss_cold
converge, where the failed start had left a NaN behind (note *Trim search: sample 12 at ss_cold
gives no value*). The noise bench keeps the plain start, without which its operating point at tt
failed (note *Noise: the operating point without the plain Newton start*). The conversion and mute benches stop at 150 ns and read one IF period from 50 ns,
and ``two_tone`` stops at 250 ns and reads one 5 MHz period from 50 ns. Every tone of the
conversion stimulus completes whole periods in 100 ns, and the IF settles with a time constant
near 4 ns. The two-tone bench keeps a 5 ps step, because 10 ps moved the IIP3 by 0.07 dB.

The ``whole`` bench runs 0.895 us with a maximum step of 20 ps. ngspice lowers its truncation
tolerance to 1 in any deck with XSPICE devices, and the bench sets it back to 7 with ``xtrtol``.
A longer step is the remaining lever on its run time, and it costs accuracy. Run by hand from
the folders of the CI run of 09cdb99, the bench took 48656 steps at tt and 48731 at ss_cold and
3.6 V, so the 20 ps limit sets the step nearly everywhere. The bench writes the
simulated points and not an interpolated grid (note *Whole circuit: garbled waveforms with a step
above the print step*).

Corners and the IM3 slope
-------------------------

``make corners`` runs conversion, two-tone at two tone powers and whole at every corner side by
side, then the trim search under mismatch, and ``scripts/corners_report.py`` prints the table
below. The two-tone bench runs at -25 dBm a tone, where the IIP3 row reads it, and 6 dB lower. The
IM3 slope is the change of the IM3 product over the change of the tone power, and the intercept
extrapolated from -25 dBm holds where it is near 3. The table is from the run of 2026-12-25,
recorded with 39aba06, with the core extracted and the other blocks schematic. The worst sample
columns are the ends of signoff's spread line of each mismatch run.

======= ======= ======== =============== ========= ===================== ============= ================================ ==============================
Corner  Gain dB IIP3 dBm IIP3, 6 dB less IM3 slope Offset before trim mV after trim mV Worst sample before trim mV      Worst sample after trim mV
======= ======= ======== =============== ========= ===================== ============= ================================ ==============================
tt        10.56    -1.78           -1.42      3.11                  1.50          0.51                             5.97                           1.76
ss_cold   11.12    -3.12           -3.00      3.02                  1.41          0.47                            10.17                           1.30
ff_hot    10.16    -1.41           -0.40      3.33                  1.49          0.50                             4.45                           1.51
======= ======= ======== =============== ========= ===================== ============= ================================ ==============================

The slope is 3.0 to 3.3, and the intercept read 6 dB lower is 0.1 to 1.0 dB higher, so the row's
figure at -25 dBm is the lower of the two. The figures agree with the CI run to within the
rounding of the last digit. ``make corners`` now also runs the trim search and the supply
rejection on a second seed (``SECOND_SEED``, 9137 by default), and the report prints the worst
sample of each seed.

The five crossings of the specification's ranges are on their own page (Crossings).
