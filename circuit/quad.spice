* switching quad
.subckt quad in_p in_n lo_p lo_n if_p if_n vcc vss

* loads, five 39.06 um segments of 1 um rsil = 1.35 kohm, the width of the emitter resistors
* 1.35 kohm and 135 ohm of R_E hold 10 dB of gain at ff_hot, drawn, with IIP3 above -6 dBm at
* every crossing; the tail keeps 0.38 V of drain at hot_wcs, where this drop is largest.
xrl_p1 vcc load_p1 vss rsil w=1u l=39.06u
xrl_p2 load_p1 load_p2 vss rsil w=1u l=39.06u
xrl_p3 load_p2 load_p3 vss rsil w=1u l=39.06u
xrl_p4 load_p3 load_p4 vss rsil w=1u l=39.06u
xrl_p5 load_p4 if_p vss rsil w=1u l=39.06u
xrl_n1 vcc load_n1 vss rsil w=1u l=39.06u
xrl_n2 load_n1 load_n2 vss rsil w=1u l=39.06u
xrl_n3 load_n2 load_n3 vss rsil w=1u l=39.06u
xrl_n4 load_n3 load_n4 vss rsil w=1u l=39.06u
xrl_n5 load_n4 if_n vss rsil w=1u l=39.06u

* pair on in_p: lo_p side
* Six Nx=10 instances a transistor put 2*pi*2.44G*Cje*V_LO/I_Q near one (136 fF zero-bias Cje).
* They are repeated rather than m= so that each draws its own area mismatch.
xq1a if_p lo_p in_p vss npn13G2 Nx=10
xq1b if_p lo_p in_p vss npn13G2 Nx=10
xq1c if_p lo_p in_p vss npn13G2 Nx=10
xq1d if_p lo_p in_p vss npn13G2 Nx=10
xq1e if_p lo_p in_p vss npn13G2 Nx=10
xq1f if_p lo_p in_p vss npn13G2 Nx=10

* pair on in_p: lo_n side
xq2a if_n lo_n in_p vss npn13G2 Nx=10
xq2b if_n lo_n in_p vss npn13G2 Nx=10
xq2c if_n lo_n in_p vss npn13G2 Nx=10
xq2d if_n lo_n in_p vss npn13G2 Nx=10
xq2e if_n lo_n in_p vss npn13G2 Nx=10
xq2f if_n lo_n in_p vss npn13G2 Nx=10

* pair on in_n: lo_p side
xq3a if_n lo_p in_n vss npn13G2 Nx=10
xq3b if_n lo_p in_n vss npn13G2 Nx=10
xq3c if_n lo_p in_n vss npn13G2 Nx=10
xq3d if_n lo_p in_n vss npn13G2 Nx=10
xq3e if_n lo_p in_n vss npn13G2 Nx=10
xq3f if_n lo_p in_n vss npn13G2 Nx=10

* pair on in_n: lo_n side
xq4a if_p lo_n in_n vss npn13G2 Nx=10
xq4b if_p lo_n in_n vss npn13G2 Nx=10
xq4c if_p lo_n in_n vss npn13G2 Nx=10
xq4d if_p lo_n in_n vss npn13G2 Nx=10
xq4e if_p lo_n in_n vss npn13G2 Nx=10
xq4f if_p lo_n in_n vss npn13G2 Nx=10

.ends quad
