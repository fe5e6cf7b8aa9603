* Trim DAC

.subckt trim_dac if_p if_n trim0 trim1 trim2 trim3 trim4 trim5 mute vb_dac vb_dacc vdd_logic vcc vss

* Filter the driver supply
* Run the drivers from a 50 ns RC, because vdd_logic ripple on the on-switch gates reaches the IF
* through their channel charge. A longer time constant would leave the gates low after power-up.
Xrdrv vdd_logic vdd_drv vss rppd w=0.5u l=48u
Xcdrv vdd_drv vss cap_cmim w=36.5u l=36.5u

* Drive the steering gates
Xinv0 sel0_n trim0 vdd_drv vss sg13g2_inv_1
Xbuf0 sel0_p sel0_n vdd_drv vss sg13g2_inv_1
Xinv1 sel1_n trim1 vdd_drv vss sg13g2_inv_1
Xbuf1 sel1_p sel1_n vdd_drv vss sg13g2_inv_1
Xinv2 sel2_n trim2 vdd_drv vss sg13g2_inv_1
Xbuf2 sel2_p sel2_n vdd_drv vss sg13g2_inv_1
Xinv3 sel3_n trim3 vdd_drv vss sg13g2_inv_1
Xbuf3 sel3_p sel3_n vdd_drv vss sg13g2_inv_1
Xinv4 sel4_n trim4 vdd_drv vss sg13g2_inv_1
Xbuf4 sel4_p sel4_n vdd_drv vss sg13g2_inv_1
Xinv5 sel5_n trim5 vdd_drv vss sg13g2_inv_1
Xbuf5 sel5_p sel5_n vdd_drv vss sg13g2_inv_1

* Steer the half step to if_n while mute is high
Xinvh half_p mute vdd_drv vss sg13g2_inv_1
Xbufh half_n half_p vdd_drv vss sg13g2_inv_1

* Place the binary-weighted bits
Xbit0 if_p if_n sel0_p sel0_n vb_dac vb_dacc vss trim_dac_cell1
Xbit1 if_p if_n sel1_p sel1_n vb_dac vb_dacc vss trim_dac_cell2
Xbit2 if_p if_n sel2_p sel2_n vb_dac vb_dacc vss trim_dac_cell4
Xbit3 if_p if_n sel3_p sel3_n vb_dac vb_dacc vss trim_dac_cell8
Xbit4 if_p if_n sel4_p sel4_n vb_dac vb_dacc vss trim_dac_cell16
Xbit5 if_p if_n sel5_p sel5_n vb_dac vb_dacc vss trim_dac_cell32

* Add the half step
Xhalf if_p if_n half_p half_n vb_dac vb_dacc vss trim_dac_half

.ends trim_dac

* Unit cell
.subckt trim_dac_cell1 out_p out_n sel_p sel_n vb_dac vb_dacc vss
* 1/10 sets 0.73 uA with about 1% sigma
Xsrc tail vb_dac vss vss sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* minimum length, wide enough to keep the tail above 0.45 V at ss_cold
Xsw_p casc_p sel_p tail vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xsw_n casc_n sel_n tail vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* hv cascodes keep the IF nodes off the lv pair, small for little IF capacitance
Xcas_p out_p vb_dacc casc_p vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xcas_n out_n vb_dacc casc_n vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends trim_dac_cell1

* Half-step cell
.subckt trim_dac_half out_p out_n sel_p sel_n vb_dac vb_dacc vss
* two unit sources in series carry half the unit current
Xsrc_lo mid vb_dac vss vss sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xsrc_hi tail vb_dac mid vss sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xsw_p casc_p sel_p tail vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xsw_n casc_n sel_n tail vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xcas_p out_p vb_dacc casc_p vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xcas_n out_n vb_dacc casc_n vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends trim_dac_half

* Bit groups
* Pair the group below, so that bit k holds 2^k unit cells, each with its own mismatch draw.
.subckt trim_dac_cell2 out_p out_n sel_p sel_n vb_dac vb_dacc vss
Xa out_p out_n sel_p sel_n vb_dac vb_dacc vss trim_dac_cell1
Xb out_p out_n sel_p sel_n vb_dac vb_dacc vss trim_dac_cell1
.ends trim_dac_cell2

.subckt trim_dac_cell4 out_p out_n sel_p sel_n vb_dac vb_dacc vss
Xa out_p out_n sel_p sel_n vb_dac vb_dacc vss trim_dac_cell2
Xb out_p out_n sel_p sel_n vb_dac vb_dacc vss trim_dac_cell2
.ends trim_dac_cell4

.subckt trim_dac_cell8 out_p out_n sel_p sel_n vb_dac vb_dacc vss
Xa out_p out_n sel_p sel_n vb_dac vb_dacc vss trim_dac_cell4
Xb out_p out_n sel_p sel_n vb_dac vb_dacc vss trim_dac_cell4
.ends trim_dac_cell8

.subckt trim_dac_cell16 out_p out_n sel_p sel_n vb_dac vb_dacc vss
Xa out_p out_n sel_p sel_n vb_dac vb_dacc vss trim_dac_cell8
Xb out_p out_n sel_p sel_n vb_dac vb_dacc vss trim_dac_cell8
.ends trim_dac_cell16

.subckt trim_dac_cell32 out_p out_n sel_p sel_n vb_dac vb_dacc vss
Xa out_p out_n sel_p sel_n vb_dac vb_dacc vss trim_dac_cell16
Xb out_p out_n sel_p sel_n vb_dac vb_dacc vss trim_dac_cell16
.ends trim_dac_cell32
