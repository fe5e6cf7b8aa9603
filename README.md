# orpine-mixer

orpine-mixer is a double-balanced Gilbert-cell downconversion mixer on IHP SG13G2, for a 2.45 GHz
RF input, a 2.44 GHz LO and a 10 MHz IF. At power-up it trims its own differential IF offset with
a 6-bit successive-approximation loop: a comparator watches the IF nodes while the RF input is
muted, the calibration logic searches, and a current-steering DAC holds the code. It runs from a
3.0 to 3.6 V analog supply and a 1.2 V logic supply, from -40 to 85 C.

Every analog block is a hand-written SPICE subcircuit of the kit's devices, and the logic is
synthesisable SystemVerilog run in ngspice through d_cosim. Every analog block (core, LO buffer,
bias, trim DAC and comparator) is drawn by its own script under `layout/` with the kit's PCells,
and every bench of the models configuration simulates all five extracted. `layout/mixer_analog.py`
assembles the drawn blocks into the analog top, which its own configuration extracts whole.

![Assembled analog top](doc/mixer_layout.png)

## Block diagram

```
                 vcc 3.0 to 3.6 V                                  10 kohm || 2 pF each side
                      |                                                     |
 rf_p, rf_n --> [ gm: mute switches, npn pair, R_E ] --> [ switching quad, R_L ] --> if_p, if_n
                      | tail                                 ^         ^   |
                 [ tail nmos ]                               |         |   +--> [ comparator ] --> cmp
                                                             |  [ trim DAC, 6 bits + half step ]    |
 lo_in_p, lo_in_n --> [ LO buffer: emitter followers ] ------+         ^                           |
                                                                       | trim[5:0], mute           v
 iref 50 uA --> [ bias: mirror and replicas ] --> vb_* of every block  +--- [ cal_sar logic ] <-- clk, rst_n, en
                                                                            (1.2 V, d_cosim)  --> done
```

`core` (gm, quad and tail) is the drawn block. `mixer_analog.spice` wires the analog blocks, and
`orpine_mixer.spice` adds the logic through kit stdcell buffers.

## Results

Figures from the CI run of `.ci/run` on a clean clone of e5bc771 (`signoff run` of
`signoff/orpine_mixer.toml` and `signoff/core.toml`, 2026-12-25, 1695 s), recorded in
`doc/records/`. Every bench simulates the core extracted from its drawing, with the LO buffer,
bias, trim DAC and comparator as schematics. ss_cold is ss, wcs, 3.0 V, -40 C; ff_hot is ff, bcs,
3.6 V, 85 C; the Vce row runs each corner at 3.6 V. Under mismatch the figure is the worst sample.
The model rows come from the Verilog-A model fitted in the same run at each corner.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| Conversion gain (`conversion`), extracted core | at least 8 dB | 10.57 | 11.12 | 10.16 | met |
| Conversion gain of the drawn core alone (`core_gain`, `signoff/core.toml`) | at least 8 dB | 10.57 | 11.12 | 10.16 | met |
| Conversion gain, stretch | at least 10 dB | 10.57 | 11.12 | 10.16 | met (stretch) |
| IIP3 (`two_tone`) | at least -8 dBm | -1.78 | -3.12 | -1.41 | met |
| Whole circuit gain after calibration (`whole`) | at least 8 dB | 10.61 | 11.17 | 10.18 | met |
| Offset before trim, whole circuit | printed | 1.50 mV | 1.41 mV | 1.49 mV | printed |
| Offset after calibration, whole circuit, -30 dBm carrier present | at most 6 mV | 0.51 | 0.47 | 0.50 | met |
| Offset before trim, 12 samples a corner (`trim_search`) | printed | up to 5.97 mV | up to 10.17 mV | up to 4.45 mV | printed |
| Offset after trim, 12 samples a corner | at most 6 mV | 1.76 | 1.30 | 1.51 | met |
| IF left by the carrier with the mute on (`mute`, own row) | at most 0.87 mV | 0.25 | 0.29 | 0.26 | met |
| Calibration time, enable at the end of the supply ramp | at most 1.5 us | 0.562 | 0.563 | 0.562 | met |
| Supply rejection, 20 samples a corner (`psrr`) | at most -30 dB | -39.2 | -38.7 | -39.4 | met |
| Highest npn Vce at 3.6 V (`whole`) | at most 1.5 V | 1.05 | 1.37 | 0.88 | met |
| Supply current at 3.3 V, 27 C | at most 10 mA | 8.36 | | | met |
| SSB noise figure, LPTV estimate (`noise`) | at most 14 dB (stretch) | 14.01 | 13.31 | 14.34 | missed at tt and ff_hot (stretch) |
| LO buffer overshoot (`lo_step`) | at most 20 % | 5.21 | 5.23 | 5.79 | met |
| Model gain (`model`, own row), model | at least 8 dB | 11.09 | 11.61 | 10.67 | met |
| Model gain less transistor gain, magnitude (`model`), model and extracted core | at most 1 dB | 0.53 | 0.50 | 0.51 | met |
| Logic bench failures, reset unknowns (`logic`, Icarus) | 0 | 0, 0 | | | met |
| Setup and hold slack of the routed logic, routing and DRC violations (`flow`) | at least 0 ns, at least 0 ns, 0 | 4.26, 0.10, 0 | | | met |
| Tie distance, N+ outside a well (own rule, LU.b) | at most 20 um | 12.0 | | | met |
| Wide-metal space, least margin over the rule (own rule) | at least 0 um | 0.265 | | | met |

Both configurations end SIGNOFF PASS, and the four planted faults are caught (`shunt_tie` in
`signoff/core.toml`; `lo_coupling_cap`, `readback_from_trial` and `emitter_width` in the models
configuration). `signoff/pending` holds only the stretch noise row.

The drawn core passes the kit's DRC deck with no errors and matches its netlist in LVS. It is
163.5 by 170.9 um (27947 um2). R_E is 135 ohm and the loads 1.35 kohm; the design notes (section
Stretch gain) give the attempts that brought the worst gain over 10 dB. The schematic gains of the
same netlists, without the drawing's wiring, are 10.72, 11.16 and 10.38 dB at tt, ss_cold and
ff_hot (`make crossings CROSSING_VIEW=schematic`, 2026-12-25), so extraction takes 0.05 to
0.23 dB. The crossings of `doc/crossings.rst` add five corners outside CI, where the worst
extracted gain is 10.01 dB and the worst IIP3 -5.22 dBm.

The model reads about 0.5 dB above the transistors at every corner, because its quad switches
quasi-statically. The flow's DRC runs the kit's deck without its chip-level density rules, which
a block this small cannot meet without fill (design notes, section Calibration logic flow).

The calibration decides one bit a clock cycle and ends 0.56 us after an enable at the end of the
supply ramp. The whole bench also prints the power-up settling time, from the end of the supply
ramp until the supply current stays within 1% of its final value: 0.31, 0.34 and 0.28 us at tt,
ss_cold and ff_hot. It reads the supply
current over the last IF period before a second reset and fails the run unless the current has
settled there, and it reads the offset before trim after that reset.

The offset rows under mismatch take 12 fixed-seed samples at each corner, and the supply
rejection 20.

## CPU time of each bench

One ngspice thread a run, from the CI run above on 8 cores; seconds are wall time of one run,
with every core loaded, which is its CPU time to within the load. Every deck runs on ngspice's
default sparse solver (design notes, section Shorter benches and the KLU solver).

| Bench | Runs in `signoff run` | Seconds a run | What one run is |
|---|---|---|---|
| `conversion` | 3, and 3 more in `signoff/core.toml` | 153 to 186 | 150 ns transient, 10 ps steps, and the DC point |
| `mute` | 3 | 69 to 93 | the conversion stimulus, 150 ns, with the mute held on |
| `two_tone` | 3 | 376 to 428 | 250 ns transient with two RF tones, 5 ps steps |
| `whole` | 6 (each corner at its supply and at 3.6 V) | 436 to 748 | 0.895 us transient: supply ramp, calibration by the logic through d_cosim from an enable at the end of the ramp, conversion until the supply current has settled, then a second reset for the offset before trim |
| `trim_search` | 36 (12 samples a corner) | 68 to 110 | 11 short transients that bisect the comparator trip point, DC trials, two 29 ns LO transients |
| `psrr` | 60 (20 samples a corner) | 1 to 4 | AC at the DC point |
| `noise` | 3 | 38 to 72 | .noise at the two switched states of the quad, and at 10 MHz and 2.45 GHz on a held copy of the DAC and comparator |
| `lo_step` | 3 | 18 to 24 | 10 ps differential LO step |
| `model` | 3 | 110 to 127 | block decks for the fit (about 15 s), the model on the conversion stimulus (2 s), and the transistors on it (the rest) |
| `logic` | 1 | 1 | Icarus: the logic bench and the reset test |
| `flow` | 1 | 123 | the stock OpenROAD flow of `cal_sar`: synthesis, placement, clock tree, routing, timing at the slow and fast libraries, and the kit's DRC deck |
| `layout_rules` | 3 | 36 to 38 | tie distance and wide-metal spaces on the drawn GDS |

The CI run took 28 minutes of wall time (1695 s). The models configuration's spec check took
1386 s and its three faults 225 s, and the core's configuration ran beside it. The run of
2026-12-25 before the sparse solver came back (a9ee4f1, KLU in the transient benches) took
1425 s, and its check of the `emitter_width` fault failed for want of an operating point (design
notes, section Verilog-A model). The three `whole` runs at 3.6 V start only after the trim-search and supply-rejection
samples, and they end the spec check.

## The two commands

```
make typical     # installs the Python packages, builds the logic, runs conversion, two-tone
                 # and the whole circuit at tt: gain, IIP3, offset before and after trim
make test        # installs, builds from source, runs pytest, then signoff run on every
                 # configuration in signoff/, and prints signoff/pending
```

Both need ngspice with d_cosim, Icarus Verilog 13 (in /usr/local/bin, ahead of the system's 12),
Yosys, OpenVAF, OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME`, KLayout, the IHP SG13G2 kit
under `$PDK_ROOT`, Python 3 with its venv module, and `signoff`. The Python packages (numpy,
scipy, pytest, klayout, matplotlib) go into a virtual environment under `build/venv`.
The core is drawn with `$PYTHON_EXE` where it is set, or else with that environment's klayout.
`.ci/run` installs make and python3-venv where they are missing, checks for the rest and calls
`make test`.

Other targets, run outside CI:

| Target | What it does |
|---|---|
| `make corners` | conversion, two-tone (also 6 dB lower, for the IM3 slope) and the whole circuit at every corner, then the mismatch run of the trim search, and a table of gain, IIP3 and offsets |
| `make crossings` | the short benches of each block at the five crossings of `crossings/crossings.toml` (`CROSSING_VIEW=schematic` for the core's netlist) |
| `make sweep-quad` | the quad sweep, 4 to 9 instances a transistor, on the schematic at tt |
| `make model` | fits the Verilog-A model at every corner (`model` bench), runs the noise bench, and records the model's two-tone spectra and LO-power sweeps under `model/records/` |
| `make layout` | draws every block and the analog top under `build/layout/`, and writes the top's LVS netlist |
| `make extract` | DRC, LVS and extraction of the core, then its conversion bench at tt |
| `make layout-plot` | redraws `doc/BLOCK_layout.png` for every block and `doc/mixer_layout.png` for the top |
| `make record-signoff SIGNOFF_RUN="..."` | records the figures of a finished `signoff run` under `doc/records/` |
| `make records` | records the quad sweep and crossing tables of the documents under `doc/records/` |
| `make datasheet-plots` | draws the datasheet's plots under `doc/plots/` from the records alone |
| `make logic-check`, `make logic-demo` | the logic bench and reset test in Icarus, and a short d_cosim run of the logic in ngspice |

## Sign-off

`signoff` is a tool that this project needs and does not contain: it simulates every bench at
every corner of the locked specification table and judges each row. Only a last line of
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list
`signoff/pending`, which holds every figure not yet met and every part not yet built; CI prints it.

## Layout of the tree

- `circuit/`: one block a file (`gm`, `quad`, `core`, `lo_buffer`, `bias`, `trim_dac`,
  `comparator`) and the two top levels.
- `logic/`: `cal_sar.sv`, its d_cosim wrapper `cal_cosim.sv`, the logic bench and reset test.
- `flow/`: the stock OpenROAD flow of `cal_sar` on the ihp-sg13g2 platform and the `flow` bench's
  report reader.
- `model/`: the Verilog-A model `orpine_mixer.va`, its wrapper in place of the analog blocks,
  `make model` and its records.
- `benches/`: one ngspice deck or command for each transistor row, and their post scripts.
- `scripts/`: the measurements (coherent tone amplitude, gain, IIP3, offset, calibration time,
  the LPTV noise estimate), tested under `tests/`.
- `layout/`: one drawing script a block, the analog top's, the drawing primitives that they share
  (`draw.py`) and the plot.
- `crossings/`, `sweep/`: the crossing corners and the quad sweep, with their table scripts.
- `signoff/`: the models configuration (`orpine_mixer.toml`), one configuration for each drawn
  block with its own row (`core`, `lo_buffer`, `bias`, `trim_dac`, `comparator`), the analog
  top's (`mixer_analog.toml`), each with the tie-distance and wide-metal rules of
  `scripts/layout_rules.py`, the locked limits and the pending list.
- `tests/faults/`: the planted faults, each a patch applied to a copy by `signoff run`.
- `doc/`: the datasheet, one page a block (`core`, `lo_buffer`, `bias`, `trim_dac`, `comparator`,
  `logic`, `model`) and the mixer's own page (`mixer.rst`), the design review table, the crossing
  table, the design failures as short notes (`doc/failures/`), the records of figures
  (`doc/records/`) and the datasheet's plots (`doc/plots/`).
