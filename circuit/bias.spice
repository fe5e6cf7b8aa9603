* bias
.subckt bias iref vcc vss vb_tail vb_rf vb_lo vb_ef vb_dac vb_dacc vb_cmp vb_cmpc

* reference, a stacked pair of 10u/1u diodes at 50 uA
* The lower diode sets every mirror gate, the upper one the cascode gates, so a cascoded output
* copies the reference at the same drain voltage.
xmr_c iref iref ref_mid vss sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.7u pd=20.7u
xmr ref_mid ref_mid vss vss sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.7u pd=20.7u

* filtered copies for the tail and the follower sinks, 5 kohm and 2 pF each
* They keep the LO kicked back through the sinks' Cgd off the reference. The tail's filter is
* kept at 10 ns so that the gm stage settles with its bases after power-up. The sinks add about
* 3.4 pF of gate, and with 20 kohm their 5.2 mA took 130 ns a time constant to settle.
xrf_tail ref_mid vb_tail vss rppd w=0.5u l=9.46u
xcd_tail vb_tail vss cap_cmim w=36.5u l=36.5u
xrf_ef ref_mid vb_ef vss rppd w=0.5u l=9.65u
xcd_ef vb_ef vss cap_cmim w=36.5u l=36.5u

* load replica for the quad base dc
* Two loads in series, ten segments as the loads are drawn, carry half of one IF node's current,
* and 20 kohm stands for the half of the 10 kohm user load, so vb_lo copies the IF dc across rsil
* corners and supply.
xrr_1 vcc rep_1 vss rsil w=1u l=39.06u
xrr_2 rep_1 rep_2 vss rsil w=1u l=39.06u
xrr_3 rep_2 rep_3 vss rsil w=1u l=39.06u
xrr_4 rep_3 rep_4 vss rsil w=1u l=39.06u
xrr_5 rep_4 rep_mid vss rsil w=1u l=39.06u
xrr_6 rep_mid rep_6 vss rsil w=1u l=39.06u
xrr_7 rep_6 rep_7 vss rsil w=1u l=39.06u
xrr_8 rep_7 rep_8 vss rsil w=1u l=39.06u
xrr_9 rep_8 rep_9 vss rsil w=1u l=39.06u
xrr_10 rep_9 vb_lo vss rsil w=1u l=39.06u
xrallow vb_lo vss vss rppd w=0.5u l=38.6u
xcd_lo vb_lo vss cap_cmim w=36.5u l=36.5u

* quad emitter replica, one quad transistor (six Nx=10) at its balanced current
xqr1 vb_lo vb_lo rep_e vss npn13G2 Nx=10
xqr2 vb_lo vb_lo rep_e vss npn13G2 Nx=10
xqr3 vb_lo vb_lo rep_e vss npn13G2 Nx=10
xqr4 vb_lo vb_lo rep_e vss npn13G2 Nx=10
xqr5 vb_lo vb_lo rep_e vss npn13G2 Nx=10
xqr6 vb_lo vb_lo rep_e vss npn13G2 Nx=10

* gm base at 0.65 of a Vbe below vb_lo
* Gm Vbc is then 0.35 Vbe, +0.22 to +0.28 V over temperature, which frees tail headroom at ss_cold.
* The divider is 9 kohm in all. Slower, the gm emitters trail their collectors at power-up and
* gm Vce passes 1.5 V after the ramp.
xrd_a vb_lo vb_rf vss rppd w=0.5u l=11.4u
xrd_b vb_rf rep_e vss rppd w=0.5u l=6.05u
* 3 pF to vcc, since vb_rf follows vcc through the ladder: the supply ramp itself then charges
* the two 2 pF coupling caps behind the base resistors, and the divider need not.
xcd_rf vb_rf vcc cap_cmim w=44.7u l=44.7u

* replica sink, 6.24 units for 312 uA: (0.6 mA + DAC share) / 2
* Six 10.4/1 um instances, drawn in the reference's array three either side of the diode, so
* that the copy shares the diode's centroid.
xmrep_c1 rep_e iref rep_s vss sg13_hv_nmos w=10.4u l=1u as=3.54p ad=3.54p ps=21.5u pd=21.5u
xmrep_c2 rep_e iref rep_s vss sg13_hv_nmos w=10.4u l=1u as=3.54p ad=3.54p ps=21.5u pd=21.5u
xmrep_c3 rep_e iref rep_s vss sg13_hv_nmos w=10.4u l=1u as=3.54p ad=3.54p ps=21.5u pd=21.5u
xmrep_c4 rep_e iref rep_s vss sg13_hv_nmos w=10.4u l=1u as=3.54p ad=3.54p ps=21.5u pd=21.5u
xmrep_c5 rep_e iref rep_s vss sg13_hv_nmos w=10.4u l=1u as=3.54p ad=3.54p ps=21.5u pd=21.5u
xmrep_c6 rep_e iref rep_s vss sg13_hv_nmos w=10.4u l=1u as=3.54p ad=3.54p ps=21.5u pd=21.5u
xmrep1 rep_s ref_mid vss vss sg13_hv_nmos w=10.4u l=1u as=3.54p ad=3.54p ps=21.5u pd=21.5u
xmrep2 rep_s ref_mid vss vss sg13_hv_nmos w=10.4u l=1u as=3.54p ad=3.54p ps=21.5u pd=21.5u
xmrep3 rep_s ref_mid vss vss sg13_hv_nmos w=10.4u l=1u as=3.54p ad=3.54p ps=21.5u pd=21.5u
xmrep4 rep_s ref_mid vss vss sg13_hv_nmos w=10.4u l=1u as=3.54p ad=3.54p ps=21.5u pd=21.5u
xmrep5 rep_s ref_mid vss vss sg13_hv_nmos w=10.4u l=1u as=3.54p ad=3.54p ps=21.5u pd=21.5u
xmrep6 rep_s ref_mid vss vss sg13_hv_nmos w=10.4u l=1u as=3.54p ad=3.54p ps=21.5u pd=21.5u

* pmos mirror for the biases that need a sourced current, 50 uA reference
xmps_c pref iref ps_mid vss sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.7u pd=20.7u
xmps ps_mid ref_mid vss vss sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.7u pd=20.7u
xmpd pref pref vcc vcc sg13_hv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.7u pd=20.7u

* comparator tail gate, a 1u/2u diode at 10 uA: the tail's 5u/2u density at 50 uA
xmpo_cmp vb_cmp pref vcc vcc sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmd_cmp vb_cmp vb_cmp vss vss sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcd_cmp vb_cmp vss cap_cmim w=25.8u l=25.8u

* DAC source gate, 32 DAC units at their 0.73 uA each
* 23 uA charges the 3.3 pF of source gates and the decoupling about 150 ns after the ramp, so a
* calibration enabled at the end of the ramp searches with the final step. Four units took 2 us.
* Eight 0.58/2 um units, four either side of the pmos diode in its row. The kit's PCell draws
* widths on a 10 nm grid, so 0.584 um became 0.58 um, 0.7% less current.
xmpo_dac1 vb_dac pref vcc vcc sg13_hv_pmos w=0.58u l=2u as=0.2p ad=0.2p ps=1.84u pd=1.84u
xmpo_dac2 vb_dac pref vcc vcc sg13_hv_pmos w=0.58u l=2u as=0.2p ad=0.2p ps=1.84u pd=1.84u
xmpo_dac3 vb_dac pref vcc vcc sg13_hv_pmos w=0.58u l=2u as=0.2p ad=0.2p ps=1.84u pd=1.84u
xmpo_dac4 vb_dac pref vcc vcc sg13_hv_pmos w=0.58u l=2u as=0.2p ad=0.2p ps=1.84u pd=1.84u
xmpo_dac5 vb_dac pref vcc vcc sg13_hv_pmos w=0.58u l=2u as=0.2p ad=0.2p ps=1.84u pd=1.84u
xmpo_dac6 vb_dac pref vcc vcc sg13_hv_pmos w=0.58u l=2u as=0.2p ad=0.2p ps=1.84u pd=1.84u
xmpo_dac7 vb_dac pref vcc vcc sg13_hv_pmos w=0.58u l=2u as=0.2p ad=0.2p ps=1.84u pd=1.84u
xmpo_dac8 vb_dac pref vcc vcc sg13_hv_pmos w=0.58u l=2u as=0.2p ad=0.2p ps=1.84u pd=1.84u
* eight rows of four 1/10 um fingers, the DAC's unit, since 32 fingers in one row overrun the block
xmd_dac1 vb_dac vb_dac vss vss sg13_hv_nmos w=4u l=10u ng=4 as=1.36p ad=1.36p ps=10.72u pd=10.72u
xmd_dac2 vb_dac vb_dac vss vss sg13_hv_nmos w=4u l=10u ng=4 as=1.36p ad=1.36p ps=10.72u pd=10.72u
xmd_dac3 vb_dac vb_dac vss vss sg13_hv_nmos w=4u l=10u ng=4 as=1.36p ad=1.36p ps=10.72u pd=10.72u
xmd_dac4 vb_dac vb_dac vss vss sg13_hv_nmos w=4u l=10u ng=4 as=1.36p ad=1.36p ps=10.72u pd=10.72u
xmd_dac5 vb_dac vb_dac vss vss sg13_hv_nmos w=4u l=10u ng=4 as=1.36p ad=1.36p ps=10.72u pd=10.72u
xmd_dac6 vb_dac vb_dac vss vss sg13_hv_nmos w=4u l=10u ng=4 as=1.36p ad=1.36p ps=10.72u pd=10.72u
xmd_dac7 vb_dac vb_dac vss vss sg13_hv_nmos w=4u l=10u ng=4 as=1.36p ad=1.36p ps=10.72u pd=10.72u
xmd_dac8 vb_dac vb_dac vss vss sg13_hv_nmos w=4u l=10u ng=4 as=1.36p ad=1.36p ps=10.72u pd=10.72u
xcd_dac vb_dac vss cap_cmim w=25.8u l=25.8u

* DAC cascode gate, two stacked diodes of four cascode units
* 0.58 um, the unit of the DAC source row it sits in
xmpo_dacc vb_dacc pref vcc vcc sg13_hv_pmos w=0.58u l=2u as=0.2p ad=0.2p ps=1.84u pd=1.84u
xmd_dacc_hi vb_dacc vb_dacc dacc_mid vss sg13_hv_nmos w=4u l=1u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u
xmd_dacc_lo dacc_mid dacc_mid vss vss sg13_hv_nmos w=4u l=1u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u

* comparator fold gate, a pmos diode hung from sixteen load segments at 50 uA
* The string copies the preamplifier's load drop, so the fold devices keep their headroom
* as rsil and the supply move.
* Sixteen 181 um segments, the comparator load's own unit, so that the string carries the
* loads' heads as well as their length.
xrc_1 vcc cmpc_1 vss rsil w=1u l=181u
xrc_2 cmpc_1 cmpc_2 vss rsil w=1u l=181u
xrc_3 cmpc_2 cmpc_3 vss rsil w=1u l=181u
xrc_4 cmpc_3 cmpc_4 vss rsil w=1u l=181u
xrc_5 cmpc_4 cmpc_5 vss rsil w=1u l=181u
xrc_6 cmpc_5 cmpc_6 vss rsil w=1u l=181u
xrc_7 cmpc_6 cmpc_7 vss rsil w=1u l=181u
xrc_8 cmpc_7 cmpc_8 vss rsil w=1u l=181u
xrc_9 cmpc_8 cmpc_9 vss rsil w=1u l=181u
xrc_10 cmpc_9 cmpc_10 vss rsil w=1u l=181u
xrc_11 cmpc_10 cmpc_11 vss rsil w=1u l=181u
xrc_12 cmpc_11 cmpc_12 vss rsil w=1u l=181u
xrc_13 cmpc_12 cmpc_13 vss rsil w=1u l=181u
xrc_14 cmpc_13 cmpc_14 vss rsil w=1u l=181u
xrc_15 cmpc_14 cmpc_15 vss rsil w=1u l=181u
xrc_16 cmpc_15 cmpc_src vss rsil w=1u l=181u
xmpd_cmpc vb_cmpc vb_cmpc cmpc_src cmpc_src sg13_hv_pmos w=30u l=0.4u ng=6 as=7.2p ad=5.7p ps=42.9u pd=32.3u
xms_cmpc_c vb_cmpc iref cmpc_mid vss sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.7u pd=20.7u
xms_cmpc cmpc_mid ref_mid vss vss sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.7u pd=20.7u
.ends bias
