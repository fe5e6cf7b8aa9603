Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working concrete
cases through it at the worst corner. A second reading of the plan and the specification added
cases S1 to S4. Each case below held for the plan, and the table gives its fix and the bench or
run that covers it. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Each LO follower sinks the Cje and Cbc current of the two quad transistors that it turns
       off. That is 2.3 mA peak at tt and 2.7 mA at ss_cold, against a 2.2 mA sink, so the
       follower cut off on every falling edge.
     - serious
     - Sink scaled to the quad, 2.6 mA a follower. The quad bases are AC-coupled, so the sink
       has volts of headroom.
     - ``conversion`` prints ``follower_min_ma`` at every corner.
   * - R2
     - The IIP3 budget left out the quad's own IM3 and the rsil crossing (0.68 times nominal
       at bcs and -40 C), where the pair alone gave -7.5 dBm.
     - serious
     - Both terms budgeted, R_E of 150 ohm (135 ohm since the stretch gain change, Mixer core,
       section Gain and linearity, which gives -5.89 dBm at cold_bcs on the schematic with its run), a large IF drop kept safe by
       replica biasing. A 200 ohm shunt termination is the reserve.
     - ``two_tone`` at every corner. The rsil crossings are runs outside CI.
   * - R3
     - Base biases were a fixed current times an absolute resistor. With rsil at the fast,
       hot, low-supply crossing the tail went into triode, and at ss_cold gm Vbc reached +0.40 V.
     - serious
     - The quad base DC is ``vb_lo``, a replica of the IF drop made of two load units at half
       the IF current with an allowance for the user load. The gm base sits 0.65 of a replica
       Vbe below it, so gm Vbc is 0.35 Vbe.
     - ``conversion`` prints ``quad_vbc_max_v``, ``gm_vbc_max_v`` and ``tail_min_v``.
   * - R4
     - With the 10 kohm loads returned to ground and R_L 1.35 times nominal, the quad reached
       Vbc of +0.58 V at the tone peaks.
     - serious
     - Loads return to ground in every bench. The quad base follows the IF drop.
     - ``conversion`` and ``two_tone`` margins, and the crossing runs outside CI.
   * - R5
     - The CPU time of the whole bench and of CI was understated.
     - serious
     - The whole bench is cut to 0.895 us: the logic decides one bit a clock cycle, and the
       follower sinks' bias settles in about 0.3 us. The transient decks ran on KLU until it
       lost operating points at the crossings; with every block extracted, four of them are
       back on KLU, whose factoring is several times faster (Mixer, section Benches). The
       conversion, mute and two-tone benches read one period of their lowest tone from 50 ns.
       The trim search runs the LO only in its two offset transients. The CPU time of each
       bench is recorded in the README.
     - CPU time in the README's results.
   * - R6
     - The followers are AC-coupled, so the psrr and noise benches could not freeze the quad.
     - minor
     - ``psrr`` runs at the DC point with the quad balanced. ``noise`` holds the core's LO
       ports at each switched state through 25 ohm, the follower's output impedance.
     - ``psrr`` and ``noise``.
   * - R7
     - A sign-only search truncates, leaving up to one LSB, and the DAC's DNL at the major carry
       was not budgeted.
     - minor
     - A half-LSB source steered by ``mute`` (see S2). DNL at the major carry is budgeted and
       printed.
     - ``trim_search`` prints ``dnl_major_mv`` under mismatch.
   * - R8
     - The LO step enters through coupling caps and droops, so it has no final value, and a 1 ns
       edge hides ringing near 22 GHz.
     - minor
     - Overshoot is read against the mean 100 to 200 ps after a 10 ps step.
     - ``lo_step`` at every corner.
   * - R9
     - The comparator preamplifier has the highest Vce during calibration, near 1.5 V at the
       rsil extreme with a fixed load drop.
     - minor
     - Its load is four core load units at a sixth of the core current, so its drop tracks the
       IF drop.
     - ``whole`` at 3.6 V prints ``vce_max_v`` over every npn, the comparator's included.
   * - S1
     - A -30 dBm carrier present at enable gives 87 mV at the IF unmuted. A shunt switch against
       100 ohm leaves over 10 mV, which the 100 ns bit period samples as DC and trims in.
     - serious
     - Series hv switches at the pins (0 V of source, so vcc of gate drive) ahead of the shunt
       switch across the gm bases.
     - ``whole`` applies the carrier from t = 0, so ``offset_trimmed`` holds calibration with
       it present. The ``mute`` bench holds the mute on under the same carrier, and the
       project's own row ``mute_depth`` bounds the IF it leaves at 0.87 mV, 40 dB of muting.
   * - S2
     - A fixed half-LSB source only shifts which code is chosen. The residue still lies within
       one LSB on one side, 1.6 mV (2.2 mV at the rsil extreme), not half of that.
     - serious
     - The half-LSB source is steered into ``if_n`` while ``mute`` is high and into ``if_p``
       after, which moves the final residue by half a step onto zero.
     - ``trim_search`` and ``whole``, offset after trim.
   * - S3
     - Switching the comparator off after calibration lifts its collectors to vcc, so its Vce
       reaches about 1.7 V at 3.6 V for as long as the mixer runs.
     - serious
     - The preamplifier and fold stay biased, and ``cmp_en`` gates only the latch.
     - ``whole`` at 3.6 V, ``vce_max_v`` taken over the whole run after the ramp.
   * - S4
     - The effect of lowering ``en`` was undefined, and the natural readings lose the trim or
       leave the RF muted.
     - serious
     - A rising ``en`` starts a search. Lowering ``en`` after ``done`` holds the code and
       ``done``. Lowering it mid-search unmutes at once, keeps ``done`` low and restores the
       last completed code.
     - ``logic`` bench, with aborts at every edge and a second calibration.

Second review
-------------

The first cut and the plan for the corners, the drawn core, the model and the flow were read
again, and the first cut itself was tried on the cases T1 to T3. Each case below held, and the
table gives its fix and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - Extraction flattens the core, so a probe of a net or device nested in it (``xgm.base_p``,
       the tail's ``[ids]``, the quad's ``[gx]``) finds no vector, and the estimated wire-load
       capacitors are ideal elements that LVS refuses.
     - serious
     - Probes read nets at the core's own level and its ports (``base_p``, ``e_p``, ``tail``),
       currents come from net voltages and a bench replica of R_E, and the wire loads are gone
       from the core's files.
     - Every bench of the models configuration and of the core's configuration run on the
       extracted core, one corner each with ``signoff sim``, then ``signoff run`` in CI.
   * - U2
     - CI could not hold 30 minutes. The six ``whole`` runs took 17 to 26 minutes each, 45% of
       CI's CPU, before extraction, DRC, LVS and the faults were added.
     - serious
     - ``whole`` enables at the end of the ramp and takes a coarser step, ``trim_search`` bisects
       around the computed null, and the README keeps the CPU time of each bench.
     - The README's CPU table, and the wall time of the CI run that the README's results name.
   * - U3
     - A circuit slip that the block benches see is followed by the model's fit, so a fault aimed
       at ``model_agreement`` is never caught.
     - serious
     - The model gets a gain row of its own (``model_gain``, ``model.gain_db`` at least 8 dB at
       every corner), and the model fault is aimed at it: the emitter resistors drawn at half
       their width, in the netlist and the drawing alike. The fit follows the transistors, so
       the fault must be caught by ``model_gain``.
     - The ``emitter_width`` fault of ``signoff/orpine_mixer.toml`` in every CI run.
   * - U4
     - Sizing, crossings and CI runs left too little time for the layout.
     - serious
     - The layout was drawn from named constants at once, beside the sweep and the crossings, and
       the crossings use short benches.
     - The layout script and its DRC and LVS in CI.
   * - U5
     - The quad would be drawn before the sweep that sizes it. Six instances give an LPTV ratio
       of 0.80 at tt.
     - serious
     - ``make sweep-quad`` ran on the schematic before the drawing settled, with the follower
       sinks scaled at each point. Six instances were kept, because seven and more cost gain and
       eight and nine break the 10 mA supply limit.
     - The recorded quad sweep (``make sweep-quad``, schematic, tt; Mixer core, section Quad
       size).
   * - T1
     - The supply current settles about 0.5 us after the ramp at tt, so the offset before trim
       was read on a bias still moving, and a calibration enabled at the end of the ramp ended
       one code away (-1.30 mV against +0.42 mV with a late enable at tt).
     - serious
     - The DAC source gate is fed from 32 bias units, so it settles about 150 ns after the ramp.
       ``whole`` enables at the end of the ramp, prints the power-up settling time, and reads the
       offset before trim after a second reset on the settled circuit. An early and a late
       enable end at the same code (+0.47 mV at tt, +0.44 mV at ss_cold, extracted core).
     - ``whole`` at every corner, and the late-enable runs (Mixer, section Power-up).
   * - T2
     - ``noise`` left out the trim DAC's current sources and the comparator preamplifier, which
       hang on the IF nodes.
     - minor
     - The DAC at mid-scale and the idle comparator load the IF nodes in the bench, and their
       noise is read at the IF on a held copy. The estimate rises by 0.04 to 0.05 dB.
     - ``noise`` at every corner.
   * - T3
     - ``.ci/run`` installed the Python packages into the first python3 on PATH, which a stock
       distribution Python refuses as an externally managed environment.
     - serious
     - ``make setup`` makes a virtual environment under ``build/venv`` and every bench and test
       runs its Python, and ``.ci/run`` installs ``python3-venv`` where it is missing.
     - ``.ci/run`` on a clean clone with an empty HOME.

Third review
------------

The signed-off mixer was read again as a design review: the drawn core and its extraction, the
planted faults, the model and its records, the documents against the records, and runs at further
crossings and fresh mismatch seeds. Each case below held, and the table gives its fix and the run
that covers it. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The drawn LO lines were unequal (70.95 and 24.25 um, 50.0 and 47.1 fF) and lo_n ran beside
       if_p, so 29.4 uV of LO reached the IF pins at tt against 0.5 uV on the schematic.
     - serious
     - Both LO lines span the whole array below it, between grounded shields and far from the IF
       lines, fed from the bottom edge on TopMetal1 over grounded Metal5. Extracted, lo_p and lo_n
       carry 83.0 and 82.5 fF, and the LO at the IF pins reads 6.7 uV at tt.
     - ``conversion`` prints ``lo_at_if_uv``; ``pairs`` of ``signoff/core.toml`` prints the pair
       capacitances (Mixer core, section Extracted pair capacitance).
   * - V2
     - The shunt mute switch sat off the axis, and base_p and base_n carried 29.7 and 32.0 fF.
     - serious
     - Two series halves mirrored about the axis, each base on the drain of its own half, with
       alike junctions in ``gm.spice``. Extracted: 32.06 and 31.94 fF, 0.38% apart.
     - ``base_balance`` row of ``signoff/core.toml`` (at most 1%).
   * - V3
     - The quad's lo_p transistors always took the outer columns.
     - serious
     - Rows pair as mirror images about the array's centre, so each transistor's instances are
       point-symmetric and sit in inner and outer columns. The script's comment says so.
     - The drawing (Mixer core, section Drawing).
   * - V4
     - The core's LO pins were inside the array and its RF pins 163 um apart at opposite edges.
     - serious
     - RF and LO pins on the bottom edge, IF pins on the top edge, each pair symmetric about the
       axis. The assembled top's LO routes are 14.0 um each.
     - ``layout/mixer_analog.py`` prints the LO route lengths.
   * - V5
     - R_E was two 2 um strips against the loads' 1 um segments, and the comments claimed ratio
       matching.
     - serious
     - R_E is two 1 um x 37.8 um strips a side, the loads' width and heads, interdigitated with
       dummies; the bias block's load replica has the loads' ten segments.
     - LVS, ``tests/test_replicas.py``, and the extracted gain.
   * - V6
     - The model's IIP3 stayed at -1.729 dBm over 20 dB of LO power, because its quad multiplied
       ideally. k3 was fitted to one tone level, so its intercept misfit was 3e-14 and its 5%
       guard could not trip. The LO path was fitted at the nominal LO only, and the sweep ran to
       575 mV at the quad bases, where the followers would cut off. The records named no run.
     - serious
     - The quad is two switching pairs, tanh of the LO over a fitted switching
       voltage, each with an emitter node and capacitance that give the switches their own IM3,
       and the transconductor a degenerated pair. k3 is fitted at -28 and -22 dBm a tone and its
       misfit printed at -25 dBm (0.74, 0.91 and 0.73% at tt, ss_cold and ff_hot); the LO path is
       fitted over three LO powers, and the LO sweep stops before a follower falls under a tenth
       of its sink. Against the transistors at an LO 3 dB low and -19 dBm tones, which the fit
       never used, the model reads +0.04, +0.01 and +0.05 dB of gain and -0.27, -0.43 and
       -0.15 dB of IIP3. Every record names its commit and UTC date (``make model`` of 60f411c
       and 07db924, 2026-12-25).
     - ``make model`` and its records (Verilog-A model).
   * - V7
     - The crossing and quad sweep records were typed from the documents' tables by a
       transcription script, and the README's schematic gains stood in no record.
     - serious
     - ``make crossings``, ``make sweep-quad`` and ``make schematic-gain`` write their
       records under ``doc/records/`` with the commit and UTC date of the run, and the documents
       read their tables from those records. The transcription script is gone.
     - ``tests/test_records.py``, ``tests/test_crossings_table.py`` and
       ``tests/test_quad_sweep.py``, and the records themselves.
   * - V8
     - The crossing table retyped the limits and judged each row itself.
     - serious
     - Each verdict, value and worst sample comes from signoff's own ``row NAME, met``
       or ``missed`` line of that run, and the script keeps no limit. The bounds that it judged
       itself (tail drain, quad Vbc, follower current) are rows of ``crossings/crossings.toml``.
     - ``tests/test_crossings_table.py`` and the crossing table.
   * - V9
     - Figures of the review table, the trim notes and the fault patches stood without the run
       that made them, and several no longer matched CI.
     - moderate
     - Each is restated with its run or removed. The design notes were split into one page a
       block, and a figure is kept there only with its run.
     - Reading.
   * - V10
     - The bias, trim DAC and comparator carried no wire loads, and the LO buffer's were ideal
       capacitors behind a ``wires`` parameter that nothing set.
     - moderate
     - Every block is drawn and simulated extracted in the models configuration, and the
       ``wires`` parameter and its capacitors are gone. Each block has its own configuration with
       one dynamic row (Design review, W7).
     - ``signoff/orpine_mixer.toml`` with every ``layout`` key, and the block configurations.
   * - V11
     - ``noise`` was not run at the crossings, and at a slow, hot, low-supply crossing its
       operating point failed after 22 CPU minutes.
     - serious
     - ``noise`` is one of the crossing benches. The deck names each analysis, and its
       post script fails with no figure when any analysis failed or the deck stopped early. The
       held states converge by gmin stepping at all five crossings without nodesets, which had
       made them fail at cold_bcs. The noise estimate read 12.96, 13.94, 12.20, 14.92 and
       12.14 dB at ss_cold_3v6, ff_hot_3v0, cold_bcs, hot_wcs and cold_3v6_bcs (``make
       crossings`` of 5f96e07, 2026-12-25, every block extracted).
     - ``make crossings`` with ``noise``.
   * - V12
     - The worst of 20 supply-rejection samples was -38.7 dB in CI, 5 dB above the first cut,
       and its path was not known.
     - moderate
     - ``psrr`` feeds each block from its own vcc source and, at the worst frequency,
       prints the gain of the ripple on each block's supply alone. The worst samples take the LO
       buffer's path, then the bias block's. The LO buffer's returns, whose mismatch turned
       supply ripple into a differential LO, are drawn 2 um wide along its output caps, which took
       4 to 5 dB off that path. vb_rf's 3 pF moved from vcc to vss read 1.2 dB better on the
       schematic (-43.6 against -42.5 dB, tt, 20 samples) and was not kept, because that cap lets
       the supply ramp charge the coupling caps at power-up. In the CI run of 09cdb99 the analog top's worst samples read -41.1, -40.6
       and -41.3 dB at tt, ss_cold and ff_hot. The aim of -45 dB is
       not reached and stands on the pending list.
     - ``psrr`` prints ``path_core_db``, ``path_bias_db``, ``path_lo_buffer_db``,
       ``path_trim_dac_db`` and ``path_comparator_db`` and the worst frequency.
   * - V13
     - ``whole`` read the highest Vce from 100 ns, and at ss_cold and 3.6 V it peaked at 97.9 ns.
     - minor
     - The window is the whole run, the supply ramp included.
     - ``whole``, row ``vce_max``.
   * - V14
     - With seed 9137 a trim-search sample at ff_hot lost two DC points, went on, printed a
       major-carry DNL of -42.9 mV and ended unmeasured.
     - serious
     - The bias ladder and its replicas have nodesets, the bench marks each analysis and stops at
       the first that fails, and no value of a failed analysis is kept. ``make corners`` runs
       ``trim_search`` and ``psrr`` on seed 9137 as well as on the sign-off's seeds.
       On seed 9137 tt and ss_cold passed (1.42 and 1.01 mV after trim, a2633c9), and
       an ff_hot sample stalled at a trip-point step on the comparator's shorted dummy
       transistors, which are now removed. On the final netlists seed 9137 passed ``psrr`` at
       every corner (worst -37.70 dB, ss_cold) and ``trim_search`` at tt (worst 1.42 mV); the
       trim search's second seed at ss_cold and ff_hot is still to be made (Mixer, section
       Offset trim).
     - ``trim_search`` at every corner on both seeds (``make corners``).
   * - V15
     - The comparator's tail and fold drew 0.4 mA whatever ``en`` was, though the supply budget
       has the comparator off after calibration.
     - moderate
     - Tail and fold follow ``en`` through a level shifter; the emitters are held and the fold
       drains switched, so that the pair's Vce stays low at either edge. With the
       comparator off after calibration the supply current reads 7.94 mA at tt against 8.36 mA
       before, and turning it off moves the offset after trim by at most 0.29 mV over the
       trim search's 36 samples (``comparator_off_shift_mv``, CI run on a clean clone of 09cdb99,
       2026-12-25).
     - ``whole`` (supply current) and ``trim_search`` (``comparator_off_shift_mv``).
   * - V16
     - The noise estimate weighted the noise injected ahead of the switches by one, where Hull's
       output-noise expression weights it by f3, so it read about 0.4 dB high.
     - moderate
     - The injected share (source and transconductor, read on a copy of the core with its IF
       held) is weighted by f3; the loads', DAC's and comparator's share keeps a weight of one.
       f3 has known-answer tests (one for a hard switch, falling as the drive falls).
       With every
       block extracted the estimate reads 13.61, 13.01 and 13.86 dB at tt, ss_cold and ff_hot, so
       the stretch row is met (``signoff sim signoff/orpine_mixer.toml noise`` at each corner on
       09cdb99's deck, 2026-12-25).
     - ``noise`` and ``tests/test_lptv_noise.py``.
   * - W6
     - Drawing the LO buffer renames the followers' nets, so the conversion bench's device
       probes of the follower currents would find no vector.
     - moderate
     - The follower current is read from net voltages through replicas at the followers' own
       terminal voltages, as the tail's is.
     - ``conversion`` (``follower_min_ma``) with the LO buffer extracted.
   * - W7
     - A DC row cannot move under a capacitance-only extraction, and the rows that routing moves
       had never run on an assembled top.
     - moderate
     - Each block's own row is dynamic: the LO amplitude at the quad bases, the DAC's settling
       after the major carry, the comparator's decision time, the bias block's power-up
       settling. ``signoff/mixer_analog.toml`` extracts the whole top flat and carries the gain,
       the mute depth and the supply rejection under mismatch. V12's cure is sought in the
       supply paths, not in a cascoded tail, which does not fit the tail drain at the hot wcs
       crossing.
     - The block configurations and ``signoff/mixer_analog.toml``.
   * - W8
     - The documents named no supply ramp or LO during calibration, and the datasheet's crossing
       table held an earlier design's figures.
     - serious
     - Operating-condition rows for both; crossing figures from the record.
     - None: ``whole`` ramps in 100 ns, LO running.
