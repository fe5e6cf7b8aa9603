# orpine-mixer

orpine-mixer is a double-balanced Gilbert-cell downconversion mixer on IHP SG13G2, for a 2.45 GHz
RF input, a 2.44 GHz LO and a 10 MHz IF. At power-up it trims its own differential IF offset with
a 6-bit successive-approximation loop: a comparator watches the IF nodes while the RF input is
muted, the calibration logic searches, and a current-steering DAC holds the code. It runs from a
3.0 to 3.6 V analog supply and a 1.2 V logic supply, from -40 to 85 C.

This is a first cut on transistors: every analog block is a hand-written SPICE subcircuit of the
kit's devices, the logic is synthesisable SystemVerilog run in ngspice through d_cosim, and every
figure below comes from the schematic. Nothing is drawn yet.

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

`core` (gm, quad and tail) is the block that will be drawn. `mixer_analog.spice` wires the analog
blocks, and `orpine_mixer.spice` adds the logic through kit stdcell buffers.

## Results

Every figure is from the schematic (kit models, junction areas on every MOS, estimated wire
loads on the RF, LO and IF nets). ss_cold is ss, wcs, 3.0 V, -40 C; ff_hot is ff, bcs, 3.6 V,
85 C; the Vce row runs each corner at 3.6 V.

Figures from the CI run of `.ci/run` on a clean clone (`signoff run signoff/orpine_mixer.toml`,
2026-12-24), all on the schematic. Worst is over the three table corners; under mismatch, over
every sample.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| Conversion gain (`conversion`) | at least 8 dB | 9.39 | 9.85 | 9.05 | met |
| Conversion gain, stretch | at least 10 dB | 9.39 | 9.85 | 9.05 | missed (stretch) |
| IIP3 (`two_tone`) | at least -8 dBm | -1.12 | -2.42 | -0.71 | met |
| Whole circuit gain after calibration (`whole`) | at least 8 dB | 9.41 | 9.88 | 9.07 | met |
| Offset before trim, whole circuit | printed | 1.36 mV | 5.81 mV | 0.62 mV | printed |
| Offset after calibration, whole circuit, -30 dBm carrier present | at most 6 mV | 0.42 | 0.39 | 1.29 | met |
| Offset before trim, 12 samples a corner (`trim_search`) | printed | up to 6.15 mV | up to 12.95 mV | up to 4.67 mV | printed |
| Offset after trim, 12 samples a corner | at most 6 mV | 2.70 | 3.25 | 3.40 | met |
| IF left by the carrier with the mute on (`mute`, own row) | at most 0.87 mV | 0.63 | 0.68 | 0.59 | met |
| Calibration time | at most 1.5 us | 0.912 | 0.913 | 0.912 | met |
| Supply rejection, 20 samples a corner (`psrr`) | at most -30 dB | -44.5 | -43.6 | -45.0 | met |
| Highest npn Vce at 3.6 V (`whole`) | at most 1.5 V | 0.95 | 1.27 | 0.88 | met |
| Supply current at 3.3 V, 27 C | at most 10 mA | 8.36 | | | met |
| SSB noise figure, LPTV estimate (`noise`) | at most 14 dB (stretch) | 14.25 | 13.58 | 14.56 | missed (stretch) |
| LO buffer overshoot (`lo_step`) | at most 20 % | 5.35 | 5.36 | 5.95 | met |
| Logic bench failures, reset unknowns (`logic`, Icarus) | 0 | 0, 0 | | | met |
| Model agreement, flow slacks and violations | | | | | not built yet |

The conversion bench also prints the design review's margins. At tt the lowest follower
emitter current is 1.28 mA, the highest quad Vbc 0.15 V and gm Vbc 0.25 V, the lowest tail drain
0.90 V, and the LPTV sizing ratio w Cje V_LO / I_Q is 0.80 (Cje 135 fF, V_LO 230 mV,
I_Q 0.60 mA). Over the 36 trim-search samples the comparator offset spans -0.81 to 1.08 mV, the
DAC step 1.67 to 1.91 mV, and the DNL at the major carry -0.20 to 0.32 mV.

The offset rows under mismatch take 12 fixed-seed samples at each corner, and the supply
rejection 20. The model, the drawn and extracted core, and the OpenROAD flow of the logic are
not built yet, so no figure here comes from an extracted layout or from the model; see
`signoff/pending`.

## CPU time of each bench

One ngspice thread a run, on this machine with all 8 cores loaded; seconds are wall time of one
run, which is its CPU time to within the load.

| Bench | Runs in `signoff run` | Seconds a run | What one run is |
|---|---|---|---|
| `conversion` | 3 (a corner each) | 170 to 220 | 300 ns transient, 10 ps steps, and the DC point |
| `mute` | 3 | 130 to 185 | the conversion stimulus with the mute held on |
| `two_tone` | 3 | 310 to 330 | 300 ns transient with two RF tones |
| `whole` | 6 (each corner at its supply and at 3.6 V) | 730 to 1410 | 1.335 us transient: supply ramp, calibration by the logic through d_cosim from an enable at the end of the ramp, conversion, then a second reset for the offset before trim |
| `trim_search` | 36 (12 samples a corner) | 105 to 115 | 11 short transients that bisect the comparator trip point, DC trials, two 29 ns LO transients |
| `psrr` | 60 (20 samples a corner) | 2 to 4 | AC at the DC point |
| `noise` | 3 | 40 to 90 | .noise at the two switched states of the quad, and at 10 MHz and 2.45 GHz on a held copy of the DAC and comparator |
| `lo_step` | 3 | 17 to 19 | 10 ps differential LO step |
| `logic` | 1 | 1 | Icarus: the logic bench and the reset test |

The seconds a run come from a `signoff run` in the working tree, one step before the CI run,
except those of `whole`, `trim_search` and `noise`, which come from `signoff sim` runs of one
corner at a time (three samples a corner for `trim_search`, at tt and ss_cold) on the extracted
core, with other simulations sharing the machine. Their CPU time was within 2% of the wall time.
`whole` is slowest at ss_cold (1410 s at 3.0 V, 1060 s at 3.6 V) and fastest at tt (730 s). The
CI run (`.ci/run` on a clean clone, with an empty HOME) took 33 minutes of wall time on 8 cores,
its spec check 1971 s, most of it the six `whole` runs.

## The two commands

```
make typical     # installs the Python packages, builds the logic, runs conversion, two-tone
                 # and the whole circuit at tt: gain, IIP3, offset before and after trim
make test        # installs, builds from source, runs pytest, then signoff run on every
                 # configuration in signoff/, and prints signoff/pending
```

Both need ngspice with d_cosim, Icarus Verilog 13 (in /usr/local/bin, ahead of the system's 12),
Yosys, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 and `signoff`. `.ci/run` checks for them and
calls `make test`.

## Sign-off

`signoff` is a tool that this project needs and does not contain: it simulates every bench at
every corner of the locked specification table and judges each row. Only a last line of
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list
`signoff/pending`, which holds every figure not yet met and every part not yet built; CI prints it.

## Layout of the tree

- `circuit/`: one block a file (`gm`, `quad`, `core`, `lo_buffer`, `bias`, `trim_dac`,
  `comparator`) and the two top levels.
- `logic/`: `cal_sar.sv`, its d_cosim wrapper `cal_cosim.sv`, the logic bench and reset test.
- `benches/`: one ngspice deck or command for each transistor row, and their post scripts.
- `scripts/`: the measurements (coherent tone amplitude, gain, IIP3, offset, calibration time,
  the LPTV noise estimate), tested under `tests/`.
- `signoff/`: the configuration, the locked limits and the pending list.
- `doc/`: the design review table, the design notes and the trim DAC and comparator notes.
