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

The table below is from ``make crossings`` on 2026-12-25, on the extracted core with the LO
buffer, bias, trim DAC and comparator as schematics, with R_E at 135 ohm and the loads at
1.35 kohm (design notes, section Stretch gain) and every bench on ngspice's default sparse solver.
The runs went seven at a time (``make -j7`` on the runs' own targets, then
``crossings/crossings_table.py``), since the KLU solver had stopped the first try at
cold_bcs. Each run was made once. Offsets and supply rejection are the worst of seeds 1 to 3.
Note that signoff sim prints these rows as met or missed "on the schematic" although each run's
``cells.spice`` holds the core as extracted by Magic, with its wiring capacitance.

===================================== ============================== =========== ========== ======== ======= ============ ===== ===
Figure                                Limit                          ss_cold_3v6 ff_hot_3v0 cold_bcs hot_wcs cold_3v6_bcs Worst Met
===================================== ============================== =========== ========== ======== ======= ============ ===== ===
Conversion gain (dB)                  at least 8                     11.22       10.01      10.70    10.17   10.82        10.01 yes
Highest npn Vce (V)                   at most 1.5 at 3.6 V           1.019       0.878      1.014    0.881   1.015        1.019 yes
Supply current (mA)                   at most 10 at tt, printed here 8.56        8.21       8.27     8.07    8.66
Tail drain, lowest (V)                at least 0.35 (design)         1.100       0.661      0.769    0.383   1.309        0.383 yes
Quad Vbc, highest (V)                 at most 0.3 (design)           0.215       0.152      0.149    0.164   0.165        0.215 yes
Follower current, lowest (mA)         above 0 (design)               1.13        1.39       1.08     1.37    1.17         1.08  yes
IIP3 (dBm)                            at least -8                    -2.85       -1.59      -5.22    0.73    -5.03        -5.22 yes
IF with the mute on (mV)              at most 0.87                   0.303       0.256      0.497    0.192   0.540        0.540 yes
LO buffer overshoot (%)               at most 20                     5.68        5.34       7.42     3.22    7.90         7.90  yes
Offset before trim, worst sample (mV) printed                        8.31        3.16       5.83     3.78    5.59
Offset after trim, worst sample (mV)  at most 6                      1.14        0.81       0.92     1.24    0.79         1.24  yes
Supply to IF gain, worst sample (dB)  at most -30                    -48.9       -47.2      -49.2    -42.5   -49.9        -42.5 yes
===================================== ============================== =========== ========== ======== ======= ============ ===== ===

The gain of each crossing, extracted from the run above and schematic from ``make crossings
CROSSING_VIEW=schematic`` (the same date and design, the runs of the section Stretch gain of the
design notes):

.. list-table::
   :header-rows: 1

   * - Crossing
     - Schematic (dB)
     - Extracted (dB)
     - Extraction (dB)
   * - ``ss_cold_3v6``
     - 11.28
     - 11.22
     - -0.06
   * - ``ff_hot_3v0``
     - 10.24
     - 10.01
     - -0.23
   * - ``cold_bcs``
     - 10.72
     - 10.70
     - -0.02
   * - ``hot_wcs``
     - 10.43
     - 10.17
     - -0.26
   * - ``cold_3v6_bcs``
     - 10.85
     - 10.82
     - -0.03

Every block works at every crossing, and every row is met. The lowest gain is at ``ff_hot_3v0``
(10.01 dB extracted), so the stretch goal of 10 dB holds at the crossings too, by 0.01 dB there.
The Gain margin section of the design notes explains why that crossing is lowest. The tail drain is
lowest at ``hot_wcs`` (0.383 V), where the IF drop is largest, and the lowest IIP3 is at
``cold_bcs`` (-5.22 dBm). The offsets before trim and the supply rejection under mismatch differ
from the earlier tables because the extracted netlist changes with each drawing, so the same seeds
draw different mismatch.

With R_E at 150 ohm and the loads at 1.25 kohm, the run of 2026-12-24 read a lowest gain of
8.86 dB (ff_hot_3v0), a lowest IIP3 of -4.36 dBm (cold_bcs), a tail drain of 0.457 V (hot_wcs),
0.616 mV of IF with the mute on (cold_3v6_bcs), 1.48 mV after trim and -35.7 dB of supply
rejection at worst.

Mute depth with bcs passives at -40 C
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first table run missed the project's own ``mute_depth`` row (0.87 mV, 40 dB below the unmuted
IF) at ``cold_bcs`` (0.981 mV) and ``cold_3v6_bcs`` (1.075 mV), on the extracted core alone. With
the mute on, the carrier reaches the bases through the series switches, which are off, and the
shunt switch across the bases turns what gets through into a differential voltage by its
on-resistance. The extracted netlist has 3.39 fF from ``rf_p`` to the switch's far side
(``xgm_sw_p``), and the same on the n side, in parallel with each off switch, which the schematic
does not have (0.224 mV at ``cold_3v6_bcs`` with ``--schematic``).

The shunt switch ``xsh`` is now 40 um in four fingers in place of 20 um in two, in the netlist and
the drawing. The two crossings then read 0.553 mV and 0.616 mV (run of 2026-12-24), and 0.497 and 0.540 mV
in the table above, and the schematic gain drops by 0.03 dB. The new drawing passes DRC and LVS (``signoff run signoff/core.toml --only
drc,lvs``), and the CI run signs off the core's own gain on it.
