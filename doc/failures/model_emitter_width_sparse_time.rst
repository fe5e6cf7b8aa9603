Model bench: the emitter width fault ran past its time
======================================================

In the CI run of 18f977b the ``emitter_width`` fault went uncaught: the model bench's transistor
conversion at ff_hot had not finished after signoff's 30 minutes, so the model_gain row gave no
value there, although tt and ss_cold read 6.0 and 6.4 dB against the 8 dB limit. Run alone from
the folder of the 63f2566 run, the deck took the 10 ps step throughout, with about 3.3 Newton
iterations a point as on the nominal netlist, but each point cost about four times as long on
the sparse solver: 15 ns of 150 took five minutes.

Fix: the transistor conversion deck runs on KLU, as the conversion bench does. On the nominal
netlist at ff_hot KLU ran it in 191 s against 298 s and read the same gain, 10.1815 dB, to
1e-9 dB; on the fault's netlist it ran in 178 s and read 5.69 dB.
