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
thread each. Each run is ``signoff sim crossings/crossings.toml BENCH --corner CROSSING`` with its
own ``--out`` folder under ``build/crossings/VIEW/CROSSING/BENCH.run``, because signoff sim empties
the folder that it writes. As a run starts, the commit of the tree (``git describe --always
--dirty``) and the UTC date are written beside its log as ``BENCH.stamp``. A failed run keeps its
log as ``BENCH.log.partial`` and is tried again by the next make. A run in which signoff misses a
row is kept, because a missed row is a result here.

``crossings/crossings_table.py`` then reads every run and writes the record
``doc/records/crossings.csv``. Each verdict is the one that signoff printed on its own ``row NAME,
met`` or ``row NAME, missed`` line, with the value, bound and worst sample given on that line, so
no limit is kept in the project's scripts. The figures of ``conversion`` that no row judges are
taken from the run's own ``name = value`` lines and marked as printed. The script fails on a
missing run, stamp or row line, a row that was not measured, a row line that it cannot read, a
garbled number or a wrong count of samples. Only the full set of extracted runs replaces the
committed record, and any smaller set writes its record under the build folder. To record a
chosen set of finished runs, give the script ``--runs CROSSING/BENCH ...`` in place of
``--benches``.

.. list-table::
   :header-rows: 1

   * - Variable
     - Default
     - Meaning
   * - ``CROSSINGS``
     - the five crossings
     - corners to run, any of the models configuration's corners too
   * - ``CROSSING_BENCHES``
     - ``conversion two_tone mute lo_step noise trim_search psrr``
     - benches to run
   * - ``CROSSING_SAMPLES``
     - 3
     - mismatch samples (seeds 1 to N) of ``trim_search`` and ``psrr``
   * - ``CROSSING_VIEW``
     - ``extracted``
     - ``schematic`` adds ``--schematic``, which simulates every block from its netlist
   * - ``CROSSING_JOBS``
     - 3
     - runs at a time
   * - ``CROSSINGS_RECORD``
     - ``doc/records/crossings.csv`` for the full extracted set
     - the record to write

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
   * - ``noise``
     - core, with the trim DAC and comparator on the IF nodes
     - SSB noise figure estimate
   * - ``trim_search``
     - trim DAC, comparator
     - offset before and after trim, worst of the samples
   * - ``psrr``
     - bias, trim DAC, whole analog path
     - supply to differential IF gain, worst of the samples

The highest npn Vce is taken over the quad, the gm pair and the LO followers, from nets at the
core's own level and the LO buffer's emitter nodes. The specification's Vce limit is judged on
``whole`` at 3.6 V in CI, so here the figure is printed. The configuration adds three rows of
its own, which hold at the crossings alone: ``tail_drain`` and ``quad_vbc`` are the bounds of the
DC ladder in the orpine-mixer architecture (section Budgets), and ``follower_current`` must stay
above zero. The supply current limit holds at tt alone, so that figure is printed too.

The noise deck holds the quad at each of its two switched states through 25 ohm. ngspice goes on
after a failed operating point, so the deck echoes the name of each analysis and
``benches/noise_post.py`` fails the run, with no figure, when the log shows any failed analysis.
The held states have no nodesets of their own, because fixed nodesets at the tt point made the
deck's operating point fail at ``cold_bcs``.

Results
-------

The record below comes from ``make crossings`` at commit 5f96e07 on 2026-12-25 (UTC), with
every block extracted from its drawing and two runs at a time (``CROSSING_JOBS=2``). The noise
runs went first, with make on their own targets. The run stopped at ``trim_search`` at
``ss_cold_3v6``, where the second mismatch sample had not finished when signoff's 30-minute
time-out ended it. The runs that ran to the end were then recorded with
``crossings/crossings_table.py --runs`` (every bench but ``trim_search`` at ``ss_cold_3v6``, every
bench but ``trim_search`` and ``psrr`` at ``ff_hot_3v0``, and ``noise`` at the other three
crossings). The other runs are still to be made.

Every row that ran is met except the stretch noise estimate at ``hot_wcs`` (14.92 dB against
14 dB). The lowest gain among the runs is 10.05 dB at ``ff_hot_3v0``. The ``sample`` column names
the worst of seeds 1 to 3 where a bench runs under mismatch, and ``printed`` marks a figure that
no row judges.

.. csv-table:: Crossing runs of ``make crossings``, recorded by ``crossings/crossings_table.py``
   :file: records/crossings.csv
   :header-rows: 1

Schematic gain at the corners
-----------------------------

``make schematic-gain`` runs ``conversion`` on the schematics (``--schematic``) at tt, ss_cold
and ff_hot, through the same rules as the crossings but with the models configuration
(``signoff/orpine_mixer.toml``), and writes ``doc/records/schematic_gain.csv``. Set against the
signed-off figures, which are extracted, it gives the share of the gain that the drawings' wiring
takes.

The record below comes from ``make schematic-gain`` at commit 24975f7 on 2026-12-25 (UTC), with
every block schematic. The gain is 10.98 dB at tt, 11.39 dB at ss_cold and 10.67 dB at ff_hot.

.. csv-table:: Schematic conversion runs, written by ``make schematic-gain``
   :file: records/schematic_gain.csv
   :header-rows: 1

Mute depth with bcs passives at -40 C
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first crossing run missed the project's own ``mute_depth`` row (0.87 mV, 40 dB below the
unmuted IF) at ``cold_bcs`` (0.981 mV) and ``cold_3v6_bcs`` (1.075 mV), on the extracted core
alone. With the mute on, the carrier reaches the bases through the series switches, which are off,
and the shunt switch across the bases turns what gets through into a differential voltage by its
on-resistance. The extracted netlist has 3.39 fF from ``rf_p`` to the switch's far side
(``xgm_sw_p``), and the same on the n side, in parallel with each off switch, which the schematic
does not have (0.224 mV at ``cold_3v6_bcs`` with ``--schematic``).

The shunt switch ``xsh`` was widened to 40 um in four fingers in place of 20 um in two, in the
netlist and the drawing. The two crossings then read 0.553 mV and 0.616 mV (run of 2026-12-24).
