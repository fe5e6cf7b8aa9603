* transconductor with input mute
.subckt gm rf_p rf_n out_p out_n base_p base_n e_p e_n tail vb_rf mute vdd_logic vcc vss

* series mute switches at the pins
* The pins sit at 0 V, so the switch sees the full vcc of gate drive: 27 ohm on at 3.0 V.
* Off, with its gate at ac ground, it leaves only a few fF across the path.
xss_p rf_p on_hv sw_p vss sg13_hv_nmos w=60u l=0.45u ng=6 as=14.4p ad=11.4p ps=82.9u pd=62.3u
xss_n rf_n on_hv sw_n vss sg13_hv_nmos w=60u l=0.45u ng=6 as=14.4p ad=11.4p ps=82.9u pd=62.3u

* pin-side dc return, keeps sw_p and sw_n at 0 V while muted
* 3 kohm, so that the coupling caps hold under 0.2 V while the bases ramp at power-up with the
* switches still open, and closing them kicks the bases by no more than that. It costs 0.06 dB
* of gain and 0.15 dB of noise figure at tt.
xrp_p sw_p vss vss rppd w=0.5u l=5.7u
xrp_n sw_n vss vss rppd w=0.5u l=5.7u

* coupling caps, 2 pF = 32 ohm at 2.45 GHz, small against the base input
xcc_p sw_p base_p cap_cmim w=36.5u l=36.5u
xcc_n sw_n base_n cap_cmim w=36.5u l=36.5u

* base bias from vb_rf, 5.3 kohm: 3 mV of base-current drop and no noise of note
xrb_p vb_rf base_p vss rppd w=0.5u l=10u
xrb_n vb_rf base_n vss rppd w=0.5u l=10u

* shunt mute switch across the bases, two series halves of 80 um
* 40 um in all, because the drawn series switch leaves about 3.4 fF of wiring across itself, and at
* the cold crossings with bcs passives 20 um let 1.1 mV of a -30 dBm carrier through to the IF.
* The halves are mirror images, so each base sees the same drain junction and wiring.
xsh_p base_p mute_hv sh_mid vss sg13_hv_nmos w=80u l=0.45u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83u
xsh_n base_n mute_hv sh_mid vss sg13_hv_nmos w=80u l=0.45u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83u

* pair, one Nx=10 each at 0.6 mA, far below the fT peak (over 5 mA)
xq_p out_p base_p e_p vss npn13G2 Nx=10
xq_n out_n base_n e_n vss npn13G2 Nx=10

* emitter degeneration, 136 ohm: two 1 um strips in parallel a side, the loads' width and heads
* 125 ohm met 10 dB as well but left 1.6 dB of IIP3 margin at cold_bcs; 150 ohm gave 9.0 dB at ff_hot.
xre_p1 e_p tail vss rsil w=1u l=37.8u
xre_p2 e_p tail vss rsil w=1u l=37.8u
xre_n1 e_n tail vss rsil w=1u l=37.8u
xre_n2 e_n tail vss rsil w=1u l=37.8u

* mute level shifter, 1.2 V logic to vcc
* The hv pull-downs see only vdd_logic of gate drive (1.08 V at ss_cold), so they are wide and
* the cross-coupled pmos are long.
xinv mute_b mute vss vss sg13_lv_nmos w=0.74u l=0.13u as=0.25p ad=0.25p ps=2.16u pd=2.16u
xinvp mute_b mute vdd_logic vdd_logic sg13_lv_pmos w=1.12u l=0.13u as=0.38p ad=0.38p ps=2.92u pd=2.92u
xls_n1 on_hv mute vss vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xls_n2 mute_hv mute_b vss vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xls_p1 on_hv mute_hv vcc vcc sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xls_p2 mute_hv on_hv vcc vcc sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u

.ends gm
