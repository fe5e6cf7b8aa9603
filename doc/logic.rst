Calibration logic
=================

The calibration logic (``logic/cal_sar.sv``, module ``cal_sar``) runs the successive-approximation
search of the IF offset trim at power-up and holds the code that it finds. It runs from the 1.2 V
logic supply on a 20 MHz clock. It mutes the RF input, enables the comparator, sets the code to
mid-scale and then decides one bit a clock cycle, most significant bit first, from the
comparator's output. A production test can also load a code of its own and read back the code in
use. The logic is synthesisable SystemVerilog, simulated in Icarus, in ngspice through d_cosim,
and taken through the stock OpenROAD flow.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 20 12 68

   * - Port
     - Direction
     - Function
   * - ``clk``
     - input
     - 20 MHz clock
   * - ``rst_n``
     - input
     - reset, asserted at once and released on a clock edge through two flip-flops
   * - ``en``
     - input
     - a rising edge starts a calibration, synchronised in two flip-flops
   * - ``cmp``
     - input
     - comparator decision, 1 when ``if_p`` is higher
   * - ``trim_load``
     - input
     - load request, synchronised like ``en``, which loads on its rising edge
   * - ``trim_in[5:0]``
     - input
     - code to load, sampled without a synchroniser
   * - ``trim[5:0]``
     - output
     - code on the DAC, which is the trial code during a search
   * - ``trim_code[5:0]``
     - output
     - code in use after the last calibration or load, mid-scale (32) after reset
   * - ``mute``
     - output
     - mutes the RF input and steers the DAC half step during a search
   * - ``cmp_en``
     - output
     - powers the comparator up during a search
   * - ``cmp_clk``
     - output
     - comparator clock, one pulse in each low half of the search
   * - ``done``
     - output
     - set at the end of a calibration or a load, cleared when a calibration starts and by reset

Calibration timing
------------------

Each rising edge of the search takes the comparator's decision and sets the next trial bit. The
DAC and the IF settle while the clock is high, and ``cmp_clk`` is high for the low half that
follows, so the comparator precharges for 25 ns with the new code at its inputs, regenerates on
the falling clock edge and holds its decision until the next rising edge. SETTLE lasts one cycle.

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
with ``en`` high. ``done`` therefore rises on the 10th edge after a late ``en`` and on the 12th
after an enable at the end of the supply ramp, which at 20 MHz is 0.46 and 0.56 us.

Lowering ``en`` after ``done`` holds the code and ``done``. Lowering it during a search releases
the mute on the third rising edge after ``en`` falls, keeps ``done`` low and restores the last
finished code (mid-scale if none). A new rising edge of ``en`` starts a new calibration.

``cmp_clk`` is the AND of the inverted clock with a flip-flop that changes only on rising edges.
The flip-flop changes while the clock is high and the AND output is held low, so ``cmp_clk``
carries whole low halves and never a partial pulse. Yosys maps the gate to one AND-NOT cell.

One SETTLE cycle is enough. In a ``whole`` run at tt, 25 ns after ``mute`` rose, the IF averaged
over 10 LO periods had settled to within the 10 MHz ripple of about 0.3 mV that the muted carrier
leaves, and the first pulse comes 75 ns after ``mute``. The 28 mV step that follows the first
decision was within 0.2 mV of its final value when the next pulse came, 25 ns after the code
changed (recorded with 1181f9c). The comparator's side of the 25 ns halves is described in
Comparator, section Latch.

Trim readback and production load
---------------------------------

``trim_code`` holds the last finished code: mid-scale after reset, then the result of the last
calibration that ran to its end or the last code loaded. A search leaves it alone until its last
decision, so you can sample it at any time and always get a code that the DAC has held. An aborted
search leaves it where it was, as it does the DAC.

A load takes effect on the third rising clock edge after ``trim_load`` rises, the same delay as
the start of a calibration after ``en``. On that edge ``trim`` and ``trim_code`` take ``trim_in``,
``done`` is set, and ``mute``, ``cmp_en`` and ``cmp_clk`` are released, so a load ends in the same
state as a finished calibration. A load during a search aborts the search on that edge. If ``en``
and ``trim_load`` rise together, the load wins and no search starts, and ``en`` must fall and rise
again to calibrate. Only the rising edge of ``trim_load`` loads, so holding it high loads once,
and holding it high through a reset loads again after the release.

Keep ``trim_load`` high for at least two clock cycles, so that the synchroniser sees it. Because
``trim_in`` has no synchroniser, it must be steady from the rising edge of ``trim_load`` until
``trim_code`` shows the new code.

In the whole circuit the three ports are pins of ``orpine_mixer`` (``trim_load``, ``trim_in0`` to
``trim_in5`` and ``trim_code0`` to ``trim_code5``), each through a kit buffer and a bridge like the
other logic pins.

Co-simulation
-------------

``logic/cal_cosim.sv`` wraps ``cal_sar`` in one input and one output vector for ngspice's
d_cosim. ``make logic-cosim`` builds its image, ``build/logic/cal_cosim.vvp``, with Icarus 13,
because ngspice's libvvp refuses images from another release. ``orpine_mixer.spice`` joins the
logic to the analog blocks through kit standard cell buffers and bridges.

Every testbench that simulates the logic holds the d_cosim model card ``cal_logic`` itself. signoff
substitutes ``$ROOT`` in the deck alone, and ngspice lowers the case of a path that is left, so a
model card in an included netlist loses its image (note *Logic: d_cosim image not found from an
included netlist*). ``make logic-demo`` runs ``logic/cosim_demo.sp``, a search against a behavioural
comparator and residue, with the image linked beside the deck for the same reason, and prints the
code found, the code read back, the calibration time and the ``cmp_clk`` pulse widths.

The ``whole`` testbench holds ``trim_load`` low with code 22 on ``trim_in``. Its post script reads
the DAC code and ``trim_code`` in the window after calibration and in the window after the second
reset, prints the code read back after calibration (``trim_code``) and the number of windows in
which the two differ (``readback_errors``), and fails the run unless that number is 0.

Verification
------------

``make logic-check`` runs the logic testbench ``logic/tb_cal_sar.sv`` and the reset test
``logic/tb_reset.sv`` in Icarus 13. The logic testbench checks the level of ``cmp_clk`` in both
halves of every cycle, that each pulse lasts exactly the low half and that the code has held for
a half cycle before it. It checks ``trim_code`` at every clock edge of every search, abort and
load. It loads all 64 codes while idle and then changes ``trim_in`` under a high ``trim_load``,
loads at every edge of a search and after its end, raises ``en`` and ``trim_load`` together, loads
with ``en`` held high after ``done``, and resets after a load and with ``trim_load`` held high. A
calibration and an abort follow the loads, to check that the loaded code is the one restored. The
reset test drives ``trim_load`` and ``trim_in`` through unknown, low and high in reset, loads with
``trim_in`` unknown before and after, and counts unknown bits on every output.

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

These counts are from ``make logic-check``, recorded with a7508e3, and the logic has not changed
since. The CI run of 2026-12-25 on a clean clone of e5bc771 read 0 and 0 for the ``logic_bench``
and ``logic_reset`` rows (record ``doc/records/signoff_orpine_mixer.csv``).

The planted fault ``tests/faults/readback_from_trial.patch`` takes ``trim_code`` from ``trim``, the
register that drives the DAC, in place of the last finished code. The two agree whenever the logic
is idle, so a readback checked only after ``done`` would pass. During a search ``trim_code`` then
shows the trial codes, and the ``[[fault]]`` entry of ``signoff/orpine_mixer.toml`` expects the
``logic_bench`` row alone to fail.

Digital flow
------------

``flow/run_flow.sh`` takes ``logic/cal_sar.sv`` through the stock OpenROAD flow of the platform
ihp-sg13g2 (OpenROAD-flow-scripts in ``$FLOW_HOME``), from synthesis to a routed GDS, and then runs
the kit's maximal KLayout deck on that GDS. It builds in ``build/flow``, which it empties first,
and starts the flow's make there, because some steps write into the folder that they start in.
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
signoff's ``sdc.tcl``). Inputs are driven by ``sg13g2_buf_4`` and outputs load 10 fF.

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
them, but it applies them, and both checks appear in the timing of the gate's pins.

The density rules of the deck are left out (``densityRules=false``), because they judge the fill
of a whole chip (global density and 800 by 800 um windows). signoff's own block DRC leaves them
out too unless it is asked for them. With them, the platform's minimal deck marks each of the 15
density rules once (Activ, GatPoly, Metal1 to Metal5, TopMetal1 and TopMetal2, and their fill
rules), and nothing else.

The figures below are from ``signoff sim signoff/orpine_mixer.toml flow --out /tmp/flow_check``
(2026-12-25, recorded with a7508e3). ``violations`` adds the detailed router's DRC violations, the
nets that break the antenna rule and the KLayout DRC items. The cell count leaves out the filler
cells. The clock gate figures were read from the final database in an OpenROAD session of its
own.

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

The CI run of 2026-12-25 on a clean clone of e5bc771 read the same slacks and no violations.
