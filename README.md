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

Figures from `.ci/run` on a clean clone of 8b9884e (2026-12-26), read from each configuration's
`spec/values.csv` and recorded in `doc/records/signoff_CONFIG.csv`. Every block is simulated
extracted from its drawing, and the analog top's configuration extracts the assembled top whole.
ss_cold is ss, wcs, 3.0 V, -40 C; ff_hot is ff, bcs, 3.6 V, 85 C. Under mismatch the figure is
the worst sample. Every configuration ended SIGNOFF PASS in that run, with its planted faults
caught: `front_end_ties` (core), `ef_pad` (LO buffer), and `lo_coupling_cap`, `emitter_width` and
`readback_from_trial` (models configuration). The datasheet's results table holds every row.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Conversion gain, schematic (`make schematic-gain`, `doc/records/schematic_gain.csv`) | at least 8 dB | 10.98 | 11.39 | 10.67 |
| Conversion gain, every block extracted (`conversion`) | at least 8 dB | 10.63 | 11.18 | 10.20 |
| Conversion gain of the assembled top, extracted whole (`signoff/mixer_analog.toml`) | at least 8 dB | 10.62 | 11.17 | 10.20 |
| IIP3 (`two_tone`) | at least -8 dBm | -2.50 | -3.39 | -2.25 |
| Offset before and after calibration, whole circuit (`whole`) | after at most 6 mV | 0.70, 0.70 | 0.87, 1.00 | 0.46, 0.46 |
| Offset after trim, 12 samples a corner (`trim_search`) | at most 6 mV | 1.41 | 1.64 | 1.34 |
| Calibration time | at most 1.5 us | 0.562 | 0.563 | 0.562 |
| Supply current at 3.3 V, 27 C, comparator off after calibration | at most 10 mA | 7.94 | | |
| SSB noise figure, LPTV estimate (`noise`) | at most 14 dB (stretch) | 13.61 | 13.01 | 13.86 |
| IF with the mute on, analog top | at most 0.87 mV | 0.250 | 0.279 | 0.254 |
| Supply rejection, analog top, 20 samples a corner | at most -30 dB | -41.1 | -40.6 | -41.3 |
| LO at the IF pins, analog top (printed) | | 6.58 uV | 6.77 uV | 6.35 uV |
| LO amplitude at the quad bases (`signoff/lo_buffer.toml`) | at least 200 mV | 232.5 | 232.9 | 232.1 |
| Decision time for 1 mV (`signoff/comparator.toml`) | at most 25 ns | 0.72 | 1.12 | 0.55 |
| Power-up settling of the bias outputs (`signoff/bias.toml`) | at most 0.4 us | 0.292 | 0.315 | 0.286 |
| DAC settling after the major carry (`signoff/trim_dac.toml`) | at most 20 ns | 1.69 | 3.01 | 4.05 |
| base_p against base_n, extracted capacitance (`signoff/core.toml`) | at most 1 % | 0.38 | | |

`signoff/pending` lists what is still open. The crossings of `doc/crossings.rst` add five corners
outside CI.

## CPU time of each bench

One ngspice thread a run, as `scripts/bench_times.py` reads the run folders of the CI run of
8b9884e above: the seconds of a run are from the first file that it wrote to the last, with every
core loaded. The 251 runs add up to 426.3 run minutes. `/usr/bin/time` read 53 min 45 s of wall
time for the whole `.ci/run` and 363.6 CPU minutes (user and system, every process it waited
for), on 8 cores. That is over the 35 minutes aimed at. The models configuration's rows took
44.6 minutes and its faults 8.0 more; its six `whole` runs and 36 trim-search samples are the
largest shares, and the three `whole` runs at 3.6 V started about 30 minutes into its rows. A
second clean-clone run, of 6d141ce, which changes only documents, records and the CPU table's
script, took 1 h 4 min 54 s and 433.9 CPU minutes, with those runs starting 35 minutes into the
rows: signoff's order of runs varies from run to run.

| Configuration | Bench | Runs | Seconds a run | Run minutes |
|---|---|---|---|---|
| `bias` | `bias_settling` | 3 | 7 to 12 | 0.5 |
| `bias` | `layout_rules` | 3 | 1 to 5 | 0.1 |
| `comparator` | `comparator_decision` | 3 | 40 to 74 | 2.9 |
| `comparator` | `layout_rules` | 3 | 1 to 1 | 0.1 |
| `core` | `conversion` | 3 | 122 to 151 | 7.0 |
| `core` | `fault front_end_ties` | 1 | 8 | 0.1 |
| `core` | `faults/front_end_ties/run/spec: layout_rules` | 3 | 1 to 1 | 0.1 |
| `core` | `faults/front_end_ties/run: cells` | 1 | 2 | 0.0 |
| `core` | `layout_rules` | 3 | 1 to 1 | 0.1 |
| `core` | `pairs` | 3 | 0 to 0 | 0.0 |
| `lo_buffer` | `fault ef_pad` | 1 | 6 | 0.1 |
| `lo_buffer` | `faults/ef_pad/run: cells` | 1 | 1 | 0.0 |
| `lo_buffer` | `layout_rules` | 3 | 0 to 1 | 0.0 |
| `lo_buffer` | `lo_amplitude` | 3 | 53 to 81 | 3.3 |
| `mixer_analog` | `conversion` | 3 | 214 to 233 | 11.1 |
| `mixer_analog` | `layout_rules` | 3 | 4 to 6 | 0.2 |
| `mixer_analog` | `mute` | 3 | 195 to 227 | 10.3 |
| `mixer_analog` | `psrr` | 60 | 5 to 83 | 13.8 |
| `orpine_mixer` | `conversion` | 3 | 197 to 237 | 10.6 |
| `orpine_mixer` | `fault emitter_width` | 1 | 479 | 8.0 |
| `orpine_mixer` | `fault lo_coupling_cap` | 1 | 269 | 4.5 |
| `orpine_mixer` | `fault readback_from_trial` | 1 | 1 | 0.0 |
| `orpine_mixer` | `faults/emitter_width/run/spec: model` | 3 | 225 to 371 | 14.1 |
| `orpine_mixer` | `faults/emitter_width/run: cells` | 5 | 0 to 1 | 0.1 |
| `orpine_mixer` | `faults/lo_coupling_cap/run/spec: conversion` | 3 | 130 to 136 | 6.6 |
| `orpine_mixer` | `faults/lo_coupling_cap/run: cells` | 5 | 0 to 1 | 0.1 |
| `orpine_mixer` | `faults/readback_from_trial/run/spec: logic` | 1 | 0 | 0.0 |
| `orpine_mixer` | `flow` | 1 | 119 | 2.0 |
| `orpine_mixer` | `lo_step` | 3 | 62 to 72 | 3.3 |
| `orpine_mixer` | `logic` | 1 | 0 | 0.0 |
| `orpine_mixer` | `model` | 3 | 230 to 388 | 15.1 |
| `orpine_mixer` | `mute` | 3 | 129 to 157 | 7.1 |
| `orpine_mixer` | `noise` | 3 | 578 to 755 | 34.3 |
| `orpine_mixer` | `psrr` | 60 | 7 to 25 | 14.3 |
| `orpine_mixer` | `trim_search` | 36 | 185 to 277 | 136.8 |
| `orpine_mixer` | `two_tone` | 3 | 554 to 621 | 29.5 |
| `orpine_mixer` | `whole` | 6 | 706 to 1135 | 89.1 |
| `trim_dac` | `dac_settling` | 3 | 17 to 18 | 0.9 |
| `trim_dac` | `layout_rules` | 3 | 1 to 4 | 0.1 |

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
| `make schematic-gain` | the conversion gain with every block schematic at each corner, recorded under `doc/records/` |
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
