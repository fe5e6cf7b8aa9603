orpine-mixer datasheet
======================

orpine-mixer is a double-balanced Gilbert-cell downconversion mixer on IHP SG13G2. It converts a
2.45 GHz RF input with a 2.44 GHz LO to a 10 MHz IF, and it trims its own differential IF offset
at power-up with a 6-bit successive-approximation loop. It runs from a 3.0 to 3.6 V analog supply
and a 1.2 V logic supply, from -40 to 85 C.

The RF input enters a transconductor (an npn pair with emitter degeneration and a tail nmos)
through series mute switches at the pins, with a shunt mute switch across the pair's bases. The
pair drives a switching quad of npn13G2 devices, and the quad's collectors are the IF outputs,
each with its rsil load to ``vcc``. An emitter-follower LO buffer AC-couples the LO inputs to the
quad bases. A bias block turns the 50 uA reference into the bias of every block, with replicas
that make the quad and pair bases follow the IF drop. A current-steering trim DAC and a clocked
comparator sit on the IF nodes. The calibration logic runs from the 1.2 V supply, mutes the RF
input, searches the DAC code on the comparator's decisions and then holds the code.

The core (transconductor with its mute, quad, loads and tail) is drawn, and every figure below
that names the extracted core comes from its netlist extracted from that drawing. The LO buffer,
bias, trim DAC and comparator are simulated as schematics.

.. image:: core_layout.png
   :width: 50%

The drawn core is 163.5 by 170.9 um.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 10 14 58

   * - Name
     - Direction
     - Domain
     - Description
   * - ``vcc``
     - supply
     - analog
     - Analog supply, 3.0 to 3.6 V
   * - ``vdd_logic``
     - supply
     - logic
     - Logic supply, 1.2 V
   * - ``vss``
     - supply
     - both
     - Ground of both supplies and the substrate
   * - ``rf_p``, ``rf_n``
     - input
     - analog
     - Differential RF input. Each pin sits at 0 V through its series mute switch and a 3 kohm
       return to ``vss``, and the pair's bases are AC-coupled behind them.
   * - ``lo_in_p``, ``lo_in_n``
     - input
     - analog
     - Differential LO input, AC-coupled to the LO buffer's follower bases
   * - ``if_p``, ``if_n``
     - output
     - analog
     - Differential IF output, the quad collectors with their loads to ``vcc``
   * - ``iref``
     - input
     - analog
     - Reference current, 50 uA into the pin, sunk by a diode-connected nmos
   * - ``clk``
     - input
     - logic
     - Calibration clock, 20 MHz
   * - ``rst_n``
     - input
     - logic
     - Reset, active low, asserted at once and released on a clock edge
   * - ``en``
     - input
     - logic
     - Calibration enable. A rising edge starts a calibration.
   * - ``done``
     - output
     - logic
     - High once a calibration has ended and its code is in use
   * - ``trim_load``
     - input
     - logic
     - Loads ``trim_in[5:0]`` in place of the search, for production test
   * - ``trim_in[5:0]``
     - input
     - logic
     - Code loaded by ``trim_load``
   * - ``trim_code[5:0]``
     - output
     - logic
     - Read-back of the trim code in use

Every logic pin passes through a kit stdcell buffer (``sg13g2_buf_1``) on ``vdd_logic``.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Condition
     - Value
   * - Analog supply ``vcc``
     - 3.0 to 3.6 V, 3.3 V typical
   * - Logic supply ``vdd_logic``
     - 1.2 V, simulated from 1.08 V (with ss devices) to 1.32 V (with ff devices)
   * - Temperature
     - -40 to 85 C
   * - RF input
     - 2.45 GHz from a 100 ohm differential source
   * - LO drive
     - 2.44 GHz, 300 mV peak differential from 100 ohm
   * - IF load
     - 10 kohm in parallel with 2 pF from each IF pin to ``vss``
   * - Reference current
     - 50 uA into ``iref``
   * - Calibration clock
     - 20 MHz with 25 ns high and 25 ns low
   * - Supply ramp
     - ``vcc``, ``vdd_logic`` and the reference current together from 0 to their final values in
       100 ns or longer
   * - LO during calibration
     - running at the stated drive from before ``en`` rises until ``done`` rises
   * - Carrier at the RF pins during calibration
     - up to -30 dBm, the level at which the offset after calibration is verified

A faster supply ramp, such as 10 ns, drives the transconductor pair's Vce above the
specification's 1.5 V just after the ramp at ss, 3.6 V and -40 C (whole circuit, every analog
block extracted).

The specification's corners pair the process with the supply and temperature as below.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - rsil, cmim, npn
     - ``vcc`` (V)
     - ``vdd_logic`` (V)
     - Temperature (C)
   * - tt
     - tt
     - typical
     - 3.3
     - 1.2
     - 27
   * - ss_cold
     - ss
     - wcs
     - 3.0
     - 1.08
     - -40
   * - ff_hot
     - ff
     - bcs
     - 3.6
     - 1.32
     - 85

Five crossings beyond these pairings are run outside CI with the short benches of each block
(Results, below, and Crossings, section Results).

Results
-------

The figures below come from the CI run of 2026-12-26 on a clean clone of 8b9884e (``.ci/run``,
which runs ``signoff run`` on every configuration in ``signoff/``), recorded one configuration a
file in ``doc/records/signoff_CONFIG.csv`` and written into this table by ``make
datasheet-table``. Every block is simulated extracted from its drawing, and the analog top's
configuration (``mixer_analog``) extracts the assembled top whole. The model rows come from the
Verilog-A model fitted in the same run at each corner, and the flow rows from the stock OpenROAD
flow of the calibration logic. The Vce row runs each corner at 3.6 V. Under mismatch, and for
the Vce row, the figure is the worst one at its corner: the lowest under a lower limit, else the
highest. A row of the configuration's own follows the specification's rows, and a stretch row
gates nothing.

.. include:: datasheet_results.rst

The model's quad is two exponential switching pairs with a capacitance at their emitters, so its
gain and IIP3 follow LO power (Behavioural model). The flow's DRC runs the kit's deck without its
chip-level density rules, which a block this small cannot meet without fill (Calibration
logic, section Digital flow). The tie-distance and wide-metal rows read the drawn GDS, which is the
same at every corner.

The figures of the five crossings below come from the crossings record,
``doc/records/crossings.csv``, written from ``make crossings`` at commit 5f96e07 on 2026-12-25
with every block extracted. The record holds part of the crossing runs, and a figure that it
does not hold reads "not run on the present design". Supply rejection is the worst of three
mismatch samples.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold_3v6
     - ff_hot_3v0
     - cold_bcs
     - hot_wcs
     - cold_3v6_bcs
   * - Conversion gain (dB)
     - 11.29
     - 10.05
     - not run on the present design
     - not run on the present design
     - not run on the present design
   * - IIP3 (dBm)
     - -3.21
     - -2.35
     - not run on the present design
     - not run on the present design
     - not run on the present design
   * - IF with the mute on (mV)
     - 0.296
     - 0.251
     - not run on the present design
     - not run on the present design
     - not run on the present design
   * - Offset after trim, worst sample (mV)
     - not run on the present design
     - not run on the present design
     - not run on the present design
     - not run on the present design
     - not run on the present design
   * - Supply to IF gain, worst sample (dB)
     - -43.5
     - not run on the present design
     - not run on the present design
     - not run on the present design
     - not run on the present design

Every figure in the table meets its row. Among them the lowest gain is 10.05 dB at ff_hot_3v0
and the lowest IIP3 -3.21 dBm at ss_cold_3v6 (Crossings, section Results).

Calibration
-----------

You start a calibration with a rising edge on ``en`` while ``rst_n`` is high. The logic then
mutes the RF input, so that a carrier present at the RF pins does not enter the trim, sets the
code to mid-scale (32), waits one clock cycle for the IF to settle and searches the code one bit a
clock cycle, most significant bit first. The comparator decides in the low half of each clock
cycle. After the last bit the code is held, the mute is released and ``done`` rises. You can then
read the code in use on ``trim_code[5:0]``.

.. list-table::
   :header-rows: 1
   :widths: 22 48 30

   * - Rising clock edge
     - Logic
     - Comparator in the low half after it
   * - start
     - mute on, comparator enabled, code at mid-scale
     - idle
   * - start + 1
     - search begins
     - decides bit 5
   * - start + 2 to start + 6
     - bit 5 to bit 1 kept or cleared, next trial bit set
     - decides bit 4 to bit 0
   * - start + 7
     - bit 0 kept or cleared, ``done`` rises, mute off, comparator disabled
     - idle

``en`` and the reset release are synchronised to ``clk``, so the start edge is the third rising
edge after ``en`` rises, or the fifth after reset is released with ``en`` already high. ``done``
rises on the 10th rising edge after a late ``en`` and on the 12th after an enable at the end of
the supply ramp, which at 20 MHz is 0.46 and 0.56 us. The specification allows 1.5 us.

You can raise ``en`` as soon as the supplies and the reference have ramped, in 100 ns or longer,
and the LO is running at its stated drive (section Operating conditions). A calibration with the
LO off fails the specification's 6 mV offset row under mismatch. The bias of the trim
DAC settles within about 150 ns of the ramp, and an enable at the end of the ramp and one 250 ns
later end on the same code. The supply current settles later, in about 0.3 us, but the
differential offset that the search trims settles before the first decision.

One code step moves the differential IF offset by 1.84 to 2.10 mV over the corners and the
mismatch samples of the CI run above, and the code spans 63 steps
around mid-scale. A half step is held on ``if_n`` while the RF input is muted and moves to
``if_p`` after, so the residue that the sign-only search leaves is centred on zero.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Event
     - Effect
   * - ``rst_n`` low
     - Code at mid-scale, mute off, ``done`` low, at once
   * - ``en`` falls after ``done``
     - Code and ``done`` are held
   * - ``en`` falls during a search
     - On the third rising edge after ``en`` falls, the mute is released and the last completed
       code (mid-scale if none) is restored. ``done`` stays low.
   * - ``en`` rises again
     - A new calibration starts
   * - ``trim_load`` rises
     - On the third rising edge after it, ``trim_in[5:0]`` becomes the code in use in place of a
       search, ``done`` rises and the mute and comparator are released, as after a calibration.
       A load aborts a search under way, and wins if ``en`` rises with it. Hold ``trim_in``
       steady until ``trim_code`` shows the new code, because it is not synchronised.

The comparator's clock halves are 25 ns. At ss_cold the comparator then carries about 0.2% of
the previous input into the next decision. That is far below one code step, but it can
end the search one code away (Comparator, section Latch). A slower clock
lengthens the calibration in proportion.

Curves
------

Every plot below is drawn by ``make datasheet-plots`` from the committed records under
``doc/records`` alone, and its last line names the record and the run that made its figures.

Gain and IIP3 at the corners of the specification and at the crossings that the crossings
record holds, every block extracted:

.. image:: plots/gain_iip3.png

The IF offset before and after trim under mismatch, every sample at every corner, with the
6 mV limit after trim, extracted core:

.. image:: plots/offsets.png

The quad sweep that sized the quad, on the schematic at tt. The drawn quad has six instances a
transistor, and eight or more draw more than the 10 mA that the specification allows at tt
(Mixer core, section Quad size):

.. image:: plots/quad_sweep.png

The model's IF spectrum with two tones at 2.450 and 2.451 GHz, -25 dBm each (IM3 at 9 and
12 MHz), and its gain, IIP3 and noise estimate against LO power, from the model fitted at tt by
``make model``. The gain and IIP3 follow LO power through the switching pairs, the sweep stops
before a follower falls under a tenth of its sink current, and the noise column uses the LPTV
estimate's inputs at each LO power:

.. image:: plots/model.png

Records and plots
-----------------

The figures of this datasheet are kept as generated records, each of which names on its first
line the command that wrote it and the run that it comes from. You redraw the plots after a new
run as follows.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Command
     - What it does
   * - ``make record-signoff SIGNOFF_RUN="the CI run of ..."``
     - Records the ``spec/values.csv`` of every configuration of a finished ``signoff run`` (under
       ``build/signoff``, or ``SIGNOFF_OUT``) as ``doc/records/signoff_CONFIG.csv``, with the limits
       of its spec rows
   * - ``make crossings``, ``make sweep-quad``, ``make schematic-gain``
     - Run the crossings, the quad sweep and the schematic's conversion gain, and write their
       records under ``doc/records`` with the commit and date of the run
   * - ``make datasheet-plots``
     - Draws the plots under ``doc/plots`` from the records, and fails on a missing or garbled
       record, the model's included
