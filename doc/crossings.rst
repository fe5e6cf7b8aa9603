Crossings
=========

The three corners of the specification table pair slow transistors with the cold end and the low
supply (ss_cold) and fast transistors with the hot end and the high supply (ff_hot). The
specification's ranges allow other pairings, and the five below are run once, outside CI, with the
shortest bench of each block. They are defined in ``crossings/crossings.toml``, which includes the
models configuration and adds only its corners, so the benches, cells and limits are those that
CI signs off. The core is simulated extracted there, as in the models configuration.

.. list-table::
   :header-rows: 1

   * - Crossing
     - MOS
     - rsil, cmim, npn
     - Supply (V)
     - Temperature (C)
     - What it stresses
   * - ``ss_cold_3v6``
     - ss
     - wcs
     - 3.6
     - -40
     - slow and cold at the high supply
   * - ``ff_hot_3v0``
     - ff
     - bcs
     - 3.0
     - 85
     - fast and hot at the low supply, where r_e is largest against the smallest R_E
   * - ``cold_bcs``
     - ss
     - bcs
     - 3.0
     - -40
     - rsil at its lowest (about 0.68 of nominal), so R_E and the IIP3 are lowest
   * - ``hot_wcs``
     - ff
     - wcs
     - 3.0
     - 85
     - rsil at its highest (about 1.35 of nominal), so the IF drop is largest and the tail
       drain lowest
   * - ``cold_3v6_bcs``
     - ss
     - bcs
     - 3.6
     - -40
     - the high supply with the cold Vbe and the smallest IF drop, where npn Vce is highest

The vdd_logic parameter follows the transistors (1.08 V with ss, 1.32 V with ff).

Running the crossings
---------------------

``make crossings`` runs every bench below at every crossing, three runs at a time with one ngspice
thread each, and prints the table of the next section. Each run is
``signoff sim crossings/crossings.toml BENCH --corner CROSSING`` with its own ``--out`` folder under
``build/crossings/VIEW/CROSSING/BENCH.run``, because signoff sim empties the folder that it writes.
A failed run keeps its log as ``BENCH.log.partial`` and is tried again by the next make. The
table is written by ``crossings/crossings_table.py`` from the ``name = value`` lines of each
run's deck, post script or command. It fails on a missing run, a missing figure, a garbled number or a
wrong count of samples.

.. list-table::
   :header-rows: 1

   * - Variable
     - Default
     - Meaning
   * - ``CROSSINGS``
     - the five crossings
     - corners to run, any of the models configuration's corners too
   * - ``CROSSING_BENCHES``
     - ``conversion two_tone mute lo_step trim_search psrr``
     - benches to run
   * - ``CROSSING_SAMPLES``
     - 3
     - mismatch samples (seeds 1 to N) of ``trim_search`` and ``psrr``
   * - ``CROSSING_VIEW``
     - ``extracted``
     - ``schematic`` adds ``--schematic``, which simulates the core from its netlists

.. list-table::
   :header-rows: 1

   * - Bench
     - Block it exercises
     - Figures read
   * - ``conversion``
     - core, LO buffer, bias
     - gain, highest npn Vce, supply current, tail drain, quad Vbc, follower current
   * - ``two_tone``
     - core
     - IIP3
   * - ``mute``
     - core mute switches and level shifter
     - IF left by a -30 dBm carrier with the mute on
   * - ``lo_step``
     - LO buffer
     - overshoot at the quad bases
   * - ``trim_search``
     - trim DAC, comparator
     - offset before and after trim, worst of the samples
   * - ``psrr``
     - bias, trim DAC, whole analog path
     - supply to differential IF gain, worst of the samples

The highest npn Vce is taken over the quad, the gm pair and the LO followers, from nets at the
core's own level and the LO buffer's emitter nodes. The bias replicas are diodes and the comparator is
off in this bench, so they are not included. The Vce limit is the specification's at 3.6 V, and at
the 3.0 V crossings the figure is printed for comparison. The tail drain and quad Vbc bounds are
those of the DC ladder in the orpine-mixer architecture (section Budgets), not limits of the
specification, and the supply current limit holds at tt alone.

Results
-------

The table below is from ``make crossings`` on 2026-12-24, on the extracted core with the LO
buffer, bias, trim DAC and comparator as schematics. Each run was made once. The first make
stopped at the first run that missed a row, so its recipe now keeps such a run, and a second make
ran the other 15. A third make only wrote the table again, after the script had learned to read
the log of a command bench. Offsets and supply rejection are the worst of seeds 1 to 3. Note
that signoff sim prints these rows as met or missed "on the schematic" although each run's
``cells.spice`` holds the core as extracted by Magic, with its wiring capacitance.

===================================== ============================== =========== ========== ======== ======= ============ ===== ===
Figure                                Limit                          ss_cold_3v6 ff_hot_3v0 cold_bcs hot_wcs cold_3v6_bcs Worst Met
===================================== ============================== =========== ========== ======== ======= ============ ===== ===
Conversion gain (dB)                  at least 8                     10.03       8.91       9.56     9.07    9.67         8.91  yes
Highest npn Vce (V)                   at most 1.5 at 3.6 V           1.019       0.878      1.014    0.881   1.015        1.019 yes
Supply current (mA)                   at most 10 at tt, printed here 8.56        8.21       8.26     8.09    8.65
Tail drain, lowest (V)                at least 0.35 (design)         1.162       0.725      0.817    0.457   1.360        0.457 yes
Quad Vbc, highest (V)                 at most 0.3 (design)           0.210       0.153      0.147    0.174   0.162        0.210 yes
Follower current, lowest (mA)         above 0 (design)               1.13        1.39       1.08     1.36    1.18         1.08  yes
IIP3 (dBm)                            at least -8                    -1.94       -0.70      -4.43    1.87    -4.24        -4.43 yes
IF with the mute on (mV)              at most 0.87                   0.606       0.481      0.981    0.358   1.075        1.075 no
LO buffer overshoot (%)               at most 20                     5.68        5.34       7.42     3.22    7.90         7.90  yes
Offset before trim, worst sample (mV) printed                        5.05        4.00       3.41     5.03    3.55
Offset after trim, worst sample (mV)  at most 6                      0.99        1.87       0.99     1.05    1.27         1.87  yes
Supply to IF gain, worst sample (dB)  at most -30                    -51.2       -48.7      -51.0    -43.7   -52.1        -43.7 yes
===================================== ============================== =========== ========== ======== ======= ============ ===== ===

The gain of each crossing, extracted from the run above and schematic from ``make crossings
CROSSING_VIEW=schematic`` (the same date, the runs of the Gain margin section of the design
notes):

.. list-table::
   :header-rows: 1

   * - Crossing
     - Schematic (dB)
     - Extracted (dB)
     - Extraction (dB)
   * - ``ss_cold_3v6``
     - 10.06
     - 10.03
     - -0.03
   * - ``ff_hot_3v0``
     - 9.10
     - 8.91
     - -0.19
   * - ``cold_bcs``
     - 9.55
     - 9.56
     - +0.01
   * - ``hot_wcs``
     - 9.30
     - 9.07
     - -0.23
   * - ``cold_3v6_bcs``
     - 9.67
     - 9.67
     - 0.00

Every block works at every crossing. The gain, the IIP3, the LO buffer's overshoot, the trim
and the supply rejection meet their limits, and the DC ladder keeps the tail drain and the quad
Vbc inside their bounds. The lowest gain is at ``ff_hot_3v0`` (8.91 dB extracted), and the Gain
margin section of the design notes explains it. The tail drain is lowest at ``hot_wcs`` (0.457 V),
where the IF drop is largest. One row is missed, at two crossings, on the extracted core alone.

Mute depth with bcs passives at -40 C (unmet)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the mute on, a -30 dBm carrier leaves 0.981 mV of IF at ``cold_bcs`` and 1.075 mV at
``cold_3v6_bcs``, against the 0.87 mV of the project's own ``mute_depth`` row (40 dB below the
unmuted IF). The extracted core meets it at tt (0.487 mV) and ss_cold (0.566 mV), from
``signoff sim signoff/orpine_mixer.toml mute --corner tt`` and ``--corner ss_cold``, and at the
other three crossings. Both misses pair ss transistors at -40 C with bcs passives, at either
supply.

The miss comes from the drawing. The schematic core reads 0.224 mV at ``cold_3v6_bcs``
(``signoff sim crossings/crossings.toml mute --corner cold_3v6_bcs --schematic``), 4.8 times less
than the extracted one. With the mute on, the carrier reaches the bases through the series
switches, which are off, and the shunt switch across the bases turns what gets through into a
differential voltage by its on-resistance. The extracted netlist has 3.39 fF from ``rf_p`` to the
switch's far side (``xgm_sw_p``), and the same on the n side, in parallel with each off switch.
The schematic has no such wiring capacitance.

One netlist change was tried on the schematic and not kept. With the shunt switch ``xsh`` at
40 um in four fingers, in place of 20 um in two, the same command read 0.125 mV, 5 dB below the
present switch. If the extracted leak falls by as much, it would meet the row with about 3 dB to
spare, but that has not been simulated. Other mends are a shunt switch to vss on each far side,
driven with the shunt across the bases, or series switches drawn with less drain-to-source metal
coupling.

The miss is not mended in the drawn core, so neither crossing is a corner of the models
configuration yet. It is listed in the pending list with its figure. A mend changes the core's
netlist and drawing, so it needs DRC, LVS, the ``core_gain`` runs and this table again.
