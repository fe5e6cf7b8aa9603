Behavioural model
=================

``model/orpine_mixer.va`` describes the analog blocks between the pins in continuous time. The
RF pins drive an emitter-degenerated pair, whose differential current feeds two switching pairs
with their own emitter nodes. The LO reaches the switching pairs through a gain and a soft
limit, and the collector currents, the trim DAC and the static currents flow into the IF loads.
Because the switching pairs are exponential devices with a capacitance at their emitters, both
the conversion gain and the IIP3 follow the LO power, and the IM3 follows the tone power as the
transistors' does. The model is fitted at each corner from short block testbenches, so it has no
temperature or supply dependence of its own beyond the thermal voltage.

``model/mixer_model.spice`` wraps the model in a subcircuit named ``mixer_analog`` with the
ports of the transistor netlist, so a testbench that includes the conversion stimulus runs the
model with the same sources and loads. The reference input and the comparator output only get a
DC path there. OpenVAF compiles the model, and you load it with ``pre_osdi orpine_mixer.osdi`` in
the control section of your deck and instantiate it as an ``N`` device with the card
``orpine_mixer_fit``.

Ports
-----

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

Every logic input is read against half of ``vdd_logic``.

Equations
---------

The transconductor is an emitter-degenerated differential pair (C. D. Hull, Analysis and
Optimization of Monolithic RF Downconversion Receivers, PhD dissertation, UC Berkeley, 1992,
section 4.4). Its
differential current ``i`` follows from the pin voltage ``v_rf`` by::

   v_rf   = r_e i + 2 V_T atanh(i / i_tail)
   i_tail = (2 V_T gm^4 / (3 k3))^(1/3)
   r_e    = 1/gm - 2 V_T / i_tail

so that ``i = gm v_rf - k3 v_rf^3`` for small inputs, and ``i`` clips at ``i_tail`` for large
ones. ``V_T`` is the thermal voltage at the simulation temperature. The model solves for
``atanh(i/i_tail)`` on an internal node, which keeps the current within the tail at any drive.
The mute sets ``i`` to zero.

The LO at the quad bases is ``v_lo = lo_limit tanh(lo_gain V(lo_in_p, lo_in_n) / lo_limit)``.
Over the powers where the followers conduct, the fitted limit is far above the LO, so the path is
close to linear.

Each switching pair has an emitter node ``e`` with the capacitance ``c_e`` to ground (Hull,
sections 6.2, 6.5 and 8.1). One pair takes ``i_quad + i/2`` from the transconductor, the other
``i_quad - i/2``, and each collector carries::

   i_c = (i_quad / 2) exp((+-v_lo/2 - V(e)) / (v_switch/2))
   c_e dV(e)/dt = i_c1 + i_c2 - (i_quad +- i/2)

Without ``c_e`` the pair splits its current as ``tanh(v_lo / v_switch)``, and the LO-period mean
of that split against the LO gives the conversion gain. With ``c_e`` the LO swing at the emitter
charges the node, which tilts the collector current of the conducting device and turns part of
the RF current into charge. These give the switches' own IM3, which depends on the LO amplitude,
and lower the gain as the LO rises. With the quad held, the node adds the common-base IM3 of
Hull's section 8.1, ``(1/4) w c_e (v_switch/2) / i_quad (i_sa / i_quad)^2``.

``if_p`` sinks the collector currents of the devices whose bases see ``+v_lo/2`` on the first
pair and ``-v_lo/2`` on the second, ``if_n`` the other two. The trim DAC adds
``i_unit (code + (1 - mute)/2)`` to ``if_p`` and ``i_unit (63 - code + mute/2)`` to ``if_n``, and
``i_offset`` flows half into each node with opposite signs. Each IF node has ``r_load`` to vcc and
``c_load`` to vss, each RF pin ``r_rf`` and ``c_rf`` to vss, each LO pin ``r_lo`` and ``c_lo`` to
vss, and ``i_rest`` flows from vcc to vss beside the loads.

Parameters
----------

The ``model`` bench of ``signoff/orpine_mixer.toml`` (``benches/model.py``) fits every parameter at
the corner that it runs at, from three decks on the corner's netlist.

.. list-table::
   :header-rows: 1

   * - Parameters
     - Testbench
     - Extraction
   * - ``r_load``, ``c_load``
     - analog blocks at code 32, AC test current between the IF nodes from 1 to 40 MHz
     - least-squares fit of one R and C per node
   * - ``i_offset``, ``i_unit``, ``i_quad``, ``i_rest``
     - the same blocks, DC points at codes 0, 32 and 63, mute low
     - sink currents through ``r_load``, their difference against the code and their mean, and
       the supply current less the loads
   * - ``v_switch``, ``r_rf``, ``c_rf``
     - core and bias, IF nodes held at 0.68 vdd, quad bases held 4 to 150 mV either side of
       ``vb_lo`` through 25 ohm, AC from the RF pins at 2.45 GHz
     - held response fitted with ``gm_held tanh(v / v_switch)``, and the RF pin admittance at
       the largest hold
   * - ``lo_gain``, ``lo_limit``, ``r_lo``, ``c_lo``
     - LO buffer into the core, LO at -6, 0 and +2 dB from the stimulus' 300 mV peak EMF,
       fundamentals over two LO periods after eight
     - base amplitude against pin amplitude fitted with the limited path, and the mean LO pin
       admittance
   * - ``c_e``
     - the same runs, the mean of the two quad emitter nodes
     - the model's emitter node, driven by the simulated base waveform, matched to the emitter
       ripple at twice the LO frequency at all three powers
   * - ``gm``, ``k3``
     - the held core with two tones at 2.45 and 2.50 GHz at -28, -22 and -25 dBm each, 21 ns
       transient
     - ``gm`` is ``gm_held`` times ``|1 + j w c_e v_switch / (2 i_quad)|``, since the model's own
       emitter node takes that share at 2.45 GHz. ``k3`` is fitted to IM3 at 2.40 GHz over the
       fundamental at -28 and -22 dBm, with the emitter nodes in the loop so that their
       common-base IM3 is not counted twice. -25 dBm, the two-tone row's level, is the check.

The bench fails on any ngspice error, an unread or non-finite figure, or a fit that misses its
data by more than the margins below. It also fails if a follower of the LO buffer falls under
0.26 mA (a tenth of its sink) at any of the three LO powers, since the LO path fitted there
would hold no longer.

.. list-table::
   :header-rows: 1

   * - Fit
     - Largest misfit
   * - quad sweep, IF load, LO path (rms, in proportion)
     - 3%
   * - emitter ripple at the three LO powers (rms, in proportion)
     - 10%
   * - IM3 over the fundamental at the check power
     - 5%

The bench then compiles the model in its run folder, runs the conversion stimulus on it with a
2 ps step and on the transistors with the conversion bench's 10 ps step, and reads both gains
over 50 to 150 ns. It prints ``gain_db`` (model), ``transistor_gain_db``, ``gain_error_db`` (the
magnitude of the difference), every parameter and every misfit.

Fit and agreement at the corners
--------------------------------

The figures below come from ``make model`` on commit 60f411c (2026-12-25), whose first step runs
``signoff sim signoff/orpine_mixer.toml model --corner CORNER`` at each corner, two at a time. In
these runs every block was extracted from its drawing (core, LO buffer, bias, trim DAC and
comparator), although signoff labels the rows "on the schematic". You can repeat one corner with
the virtual environment on the path, since the bench imports scipy::

   PATH=$PWD/build/venv/bin:$PATH signoff sim signoff/orpine_mixer.toml model --corner tt

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Model gain (dB)
     - 10.61
     - 11.12
     - 10.23
   * - Transistor gain (dB)
     - 10.63
     - 11.18
     - 10.20
   * - Model minus transistors (dB)
     - -0.014
     - -0.059
     - +0.030
   * - gm (mS), held response (mS)
     - 5.109, 4.934
     - 5.838, 5.675
     - 4.818, 4.649
   * - k3 (mA/V^3), tail current (mA)
     - 8.65, 1.107
     - 12.33, 1.081
     - 7.59, 1.135
   * - v_switch (mV)
     - 53.6
     - 41.4
     - 64.4
   * - c_e (fF)
     - 387
     - 436
     - 336
   * - lo_gain
     - 0.764
     - 0.767
     - 0.762
   * - LO at the quad bases (mV)
     - 226.2
     - 227.2
     - 225.1
   * - Lowest follower current, stimulus LO and +2 dB (mA)
     - 1.29, 0.94
     - 1.07, 0.71
     - 1.48, 1.15
   * - r_load (ohm), c_load (fF)
     - 1382, 774
     - 1246, 836
     - 1411, 714
   * - i_quad (mA)
     - 0.595
     - 0.577
     - 0.611
   * - Quad sweep, LO path, emitter ripple misfit (% rms)
     - 0.03, 0.02, 2.52
     - 0.04, 0.03, 2.90
     - 0.02, 0.01, 2.16
   * - IM3 misfit at -28 and -22 dBm, fitted (%)
     - 0.44
     - 1.22
     - 0.02
   * - IM3 misfit at -25 dBm, check (%)
     - 0.74
     - 0.91
     - 0.73
   * - Held IM3 at -28, -25, -22 dBm (dBc)
     - -52.8, -46.5, -40.0
     - -50.6, -44.2, -37.5
     - -53.9, -47.6, -41.2

The ``model_gain`` row (at least 8 dB) and the ``model_agreement`` row (at most 1 dB) are met at
every corner. A bench took 590 to 803 s of wall time here, one ngspice thread each, on a machine
that other runs were loading. Its fit decks took 85 s at ss_cold, 217 s at ff_hot and 359 s at tt,
most of it in the LO buffer at three powers, and the transistor conversion took the rest. Before
the LO powers and tone powers were added, the bench took 537 s at tt on the same machine, 140 s of
it in the fit (``signoff sim signoff/orpine_mixer.toml model --corner tt`` on f3590e2, 2026-12-25).

Held-back check
---------------

``make model`` holds the fitted model against the transistors at an LO power and a tone power
that the fit never used: the LO 3 dB under the stimulus' (-12.49 dBm) and two tones at 2.450
and 2.455 GHz at -19 dBm each, read over 50 to 250 ns as in the two-tone bench. The gain is that
of the 10 MHz tone, and the IIP3 the worse of IM3 at 5 and 20 MHz. The transistor run is the
extracted netlist of the same fit run. The figures are recorded in
``model/records/held_back_CORNER.csv``. The ss_cold and ff_hot rows come from the ``make model``
run above. The tt rows come from ``make model MODEL_CORNERS=tt`` on 8b4c3c8 with the
comparator's dummy columns emptied and the noise bench's nodesets and bias holds in the tree (the
records name it ``8b4c3c8-dirty``; the changes landed as cfd6124 and 09cdb99), because the
``noise`` bench at tt had found no operating point in the first run and left tt without records.

.. list-table::
   :header-rows: 1

   * - Corner
     - Figure
     - Model
     - Transistors
     - Model minus transistors
   * - tt
     - Gain (dB)
     - 10.00
     - 9.96
     - +0.04
   * - tt
     - IIP3 from IM3 at 5 MHz (dBm)
     - -3.31
     - -3.03
     - -0.27
   * - tt
     - IIP3 from IM3 at 20 MHz (dBm)
     - -3.09
     - -2.80
     - -0.30
   * - ss_cold
     - Gain (dB)
     - 10.33
     - 10.32
     - +0.01
   * - ss_cold
     - IIP3 from IM3 at 5 MHz (dBm)
     - -4.82
     - -4.39
     - -0.43
   * - ss_cold
     - IIP3 from IM3 at 20 MHz (dBm)
     - -4.62
     - -4.19
     - -0.43
   * - ff_hot
     - Gain (dB)
     - 9.56
     - 9.51
     - +0.05
   * - ff_hot
     - IIP3 from IM3 at 5 MHz (dBm)
     - -2.55
     - -2.40
     - -0.15
   * - ff_hot
     - IIP3 from IM3 at 20 MHz (dBm)
     - -2.34
     - -2.15
     - -0.19

The model follows the transistors' gain within 0.05 dB and reads their IIP3 0.15 to 0.43 dB
low, so at this LO and tone power it is pessimistic on linearity.

LO-power sweep
--------------

``make model`` also runs the fitted model at LO powers from 12 dB under to 8 dB over the
stimulus' LO, in 2 dB steps, on the conversion stimulus and on two tones 1 MHz apart at -25 dBm
each. Before that, it runs the transistor LO buffer into the core at every power and stops the
sweep before the first power at which a follower falls under 0.26 mA, so that no row lies where
the real followers would cut off. The noise column is the LPTV estimate of the ``noise`` bench's
inputs at the corner with the model's LO amplitude at the quad bases. The table shows the lowest
power, the stimulus' power, the power of the lowest IIP3 and the highest power that the sweep
keeps at each corner. ``model/records/lo_sweep_CORNER.csv`` holds every step.

.. list-table::
   :header-rows: 1

   * - Corner
     - LO power (dBm)
     - LO at the bases (mV)
     - Lowest follower current (mA)
     - Gain (dB)
     - IIP3 (dBm)
     - NF estimate (dB)
   * - tt
     - -21.49
     - 57
     - 2.43
     - 7.76
     - -2.00
     - none
   * - tt
     - -11.49
     - 180
     - 1.59
     - 10.59
     - -3.09
     - none
   * - tt
     - -9.49
     - 226
     - 1.29
     - 10.61
     - -2.82
     - none
   * - tt
     - -5.49
     - 356
     - 0.56
     - 10.84
     - -1.82
     - none
   * - ss_cold
     - -21.49
     - 57
     - 2.35
     - 9.43
     - -3.35
     - 16.57
   * - ss_cold
     - -13.49
     - 144
     - 1.66
     - 11.10
     - -4.59
     - 13.52
   * - ss_cold
     - -9.49
     - 227
     - 1.07
     - 11.12
     - -3.74
     - 13.01
   * - ss_cold
     - -5.49
     - 358
     - 0.34
     - 11.45
     - -2.96
     - 13.02
   * - ff_hot
     - -21.49
     - 57
     - 2.51
     - 6.34
     - -1.36
     - 19.37
   * - ff_hot
     - -9.49
     - 225
     - 1.48
     - 10.23
     - -2.43
     - 13.87
   * - ff_hot
     - -3.49
     - 444
     - 0.37
     - 10.53
     - -1.22
     - 13.53

These are the model's figures, and the transistors were run only at the held-back point. The gain
rises with the LO and flattens above the stimulus' power. The IIP3 has its lowest point near the
stimulus' LO and rises on both sides, as Hull (section 8.1) finds for a quad whose
``w Cje V_LO / I_Q`` is near one, which is where the quad is sized. The sweep stops before
-3.49 dBm at tt and ss_cold and before -1.49 dBm at ff_hot, where a follower falls to 0.19, 0.04
and 0.06 mA. At tt the LO sweep has no noise column, since the ``noise`` bench gave no inputs
there.

Planted fault
-------------

``tests/faults/emitter_width.patch`` draws the emitter resistors 0.5 um wide, so R_E doubles. The
block testbenches see the lower transconductance and the fit follows it, so the agreement row
stays met and the ``model_gain`` row must fail. On a copy of 932eadc with the patch applied and
``make layout`` run, ``signoff sim signoff/orpine_mixer.toml model --corner tt`` (2026-12-25) read
6.01 dB on the model and 6.02 dB on the transistors, so ``model_gain`` was missed. Its k3 misfit at
-25 dBm was 1.2% and its emitter ripple misfit 2.5%, so the fit stands with the fault in place.
At ff_hot the fault's transistor conversion ran past the bench's 30 minutes on the sparse solver
in the CI run of 18f977b; on KLU, ``signoff sim signoff/orpine_mixer.toml model --corner ff_hot``
on a patched copy (2026-12-26) took 274 s and read 5.73 dB on the model and 5.70 dB on the
transistors (note *Model bench: the emitter width fault ran past its time*).

Records
-------

``make model`` runs at most two simulations at a time (``MODEL_JOBS``). The run above took 66
minutes on a machine that other runs were loading, and the second run of its last step at tt took
about 35 minutes. It writes these files under ``model/records/``, each headed by comment lines
(``#``) that name the command, the commit (``git describe --always --dirty``), the UTC date and
the corner:

.. list-table::
   :header-rows: 1

   * - File
     - Contents
   * - ``fit_CORNER.csv``
     - the model card in SI units and every figure that the model bench printed
   * - ``two_tone_CORNER.csv``
     - IF spectrum at each whole MHz from 1 to 40 MHz, tones at 2.450 and 2.451 GHz at -25 dBm
       each, the stimulus' LO, 50 to 1050 ns
   * - ``lo_sweep_CORNER.csv``
     - LO power, LO at the quad bases, lowest follower current of the transistors, gain, IIP3 of
       each side and the worse, and the LPTV noise estimate, up to the power where the sweep stops
   * - ``held_back_CORNER.csv``
     - gain and IIP3 of the model and the transistors at the held-back LO and tone power
   * - ``failures.csv``
     - corners whose records could not be made, or were made without a column

What the model leaves out
-------------------------

The model leaves out the mute depth, LO and RF feedthrough, the offset that the LO makes at the
IF, noise, even-order products, and the supply and temperature within a corner, since it is
fitted again at each corner. The LO path has no phase and no harmonics, and the emitter node has
one fixed capacitance where the transistors have junction capacitances that move with bias.
