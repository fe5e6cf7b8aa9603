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
* Bit k has 2^k unit sources, each a separate instance for its own cell of the drawn array
* (column c, row r from the bottom left), so the kit draws mismatch per drawn unit. Every bit's
* units sit point-symmetric about the array's centre.
Xbit0 if_p if_n sel0_p sel0_n vb_dac vb_dacc vss trim_dac_bit0
Xbit1 if_p if_n sel1_p sel1_n vb_dac vb_dacc vss trim_dac_bit1
Xbit2 if_p if_n sel2_p sel2_n vb_dac vb_dacc vss trim_dac_bit2
Xbit3 if_p if_n sel3_p sel3_n vb_dac vb_dacc vss trim_dac_bit3
Xbit4 if_p if_n sel4_p sel4_n vb_dac vb_dacc vss trim_dac_bit4
Xbit5 if_p if_n sel5_p sel5_n vb_dac vb_dacc vss trim_dac_bit5

* Add the half step
Xhalf if_p if_n half_p half_n vb_dac vb_dacc vss trim_dac_half

.ends trim_dac

* Bit 0, 1 unit source
.subckt trim_dac_bit0 out_p out_n sel_p sel_n vb_dac vb_dacc vss
* 1/10 um a unit sets 0.73 uA with about 1% sigma
Xsrc_c2r6 tail vb_dac vss vss sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* steering pair, minimum length, 0.5 um a unit keeps the tail above 0.45 V at ss_cold
* one finger, because the pair only steers and its matching does not set the step
Xsw_p casc_p sel_p tail vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xsw_n casc_n sel_n tail vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* hv cascodes keep the IF nodes off the lv pair
* one finger, because the cascode only isolates and its matching does not set the step
Xcas_p out_p vb_dacc casc_p vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xcas_n out_n vb_dacc casc_n vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends trim_dac_bit0

* Bit 1, 2 unit sources
.subckt trim_dac_bit1 out_p out_n sel_p sel_n vb_dac vb_dacc vss
* 1/10 um a unit sets 0.73 uA with about 1% sigma
Xsrc_c1r4 tail vb_dac vss vss sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xsrc_c3r8 tail vb_dac vss vss sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* steering pair, minimum length, 0.5 um a unit keeps the tail above 0.45 V at ss_cold
* one finger, because the pair only steers and its matching does not set the step
Xsw_p casc_p sel_p tail vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xsw_n casc_n sel_n tail vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* hv cascodes keep the IF nodes off the lv pair
* one finger, because the cascode only isolates and its matching does not set the step
Xcas_p out_p vb_dacc casc_p vss sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xcas_n out_n vb_dacc casc_n vss sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends trim_dac_bit1

* Bit 2, 4 unit sources
.subckt trim_dac_bit2 out_p out_n sel_p sel_n vb_dac vb_dacc vss
* 1/10 um a unit sets 0.73 uA with about 1% sigma
Xsrc_c2r1 tail vb_dac vss vss sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xsrc_c0r5 tail vb_dac vss vss sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xsrc_c4r7 tail vb_dac vss vss sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xsrc_c2r11 tail vb_dac vss vss sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* steering pair, minimum length, 0.5 um a unit keeps the tail above 0.45 V at ss_cold
* one finger, because the pair only steers and its matching does not set the step
Xsw_p casc_p sel_p tail vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xsw_n casc_n sel_n tail vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* hv cascodes keep the IF nodes off the lv pair
* one finger, because the cascode only isolates and its matching does not set the step
Xcas_p out_p vb_dacc casc_p vss sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xcas_n out_n vb_dacc casc_n vss sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends trim_dac_bit2

* Bit 3, 8 unit sources
.subckt trim_dac_bit3 out_p out_n sel_p sel_n vb_dac vb_dacc vss
* 1/10 um a unit sets 0.73 uA with about 1% sigma
Xsrc_c0r1 tail vb_dac vss vss sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xsrc_c4r1 tail vb_dac vss vss sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xsrc_c2r3 tail vb_dac vss vss sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xsrc_c3r4 tail vb_dac vss vss sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xsrc_c1r8 tail vb_dac vss vss sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xsrc_c2r9 tail vb_dac vss vss sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xsrc_c0r11 tail vb_dac vss vss sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xsrc_c4r11 tail vb_dac vss vss sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* steering pair, minimum length, 0.5 um a unit keeps the tail above 0.45 V at ss_cold
* one finger, because the pair only steers and its matching does not set the step
Xsw_p casc_p sel_p tail vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xsw_n casc_n sel_n tail vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* hv cascodes keep the IF nodes off the lv pair
* one finger, because the cascode only isolates and its matching does not set the step
Xcas_p out_p vb_dacc casc_p vss sg13_hv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xcas_n out_n vb_dacc casc_n vss sg13_hv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
.ends trim_dac_bit3

* Bit 4, 16 unit sources
.subckt trim_dac_bit4 out_p out_n sel_p sel_n vb_dac vb_dacc vss
* 1/10 um a unit sets 0.73 uA with about 1% sigma
Xsrc_c1r0 tail vb_dac vss vss sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xsrc_c3r0 tail vb_dac vss vss sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xsrc_c1r2 tail vb_dac vss vss sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xsrc_c3r2 tail vb_dac vss vss sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xsrc_c0r3 tail vb_dac vss vss sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xsrc_c4r3 tail vb_dac vss vss sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xsrc_c4r5 tail vb_dac vss vss sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xsrc_c1r6 tail vb_dac vss vss sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xsrc_c3r6 tail vb_dac vss vss sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xsrc_c0r7 tail vb_dac vss vss sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xsrc_c0r9 tail vb_dac vss vss sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xsrc_c4r9 tail vb_dac vss vss sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xsrc_c1r10 tail vb_dac vss vss sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xsrc_c3r10 tail vb_dac vss vss sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xsrc_c1r12 tail vb_dac vss vss sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xsrc_c3r12 tail vb_dac vss vss sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* steering pair, minimum length, 0.5 um a unit keeps the tail above 0.45 V at ss_cold
* one finger, because the pair only steers and its matching does not set the step
Xsw_p casc_p sel_p tail vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xsw_n casc_n sel_n tail vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* hv cascodes keep the IF nodes off the lv pair
* one finger, because the cascode only isolates and its matching does not set the step
Xcas_p out_p vb_dacc casc_p vss sg13_hv_nmos w=16u l=1u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
Xcas_n out_n vb_dacc casc_n vss sg13_hv_nmos w=16u l=1u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
.ends trim_dac_bit4

* Bit 5, 32 unit sources
.subckt trim_dac_bit5 out_p out_n sel_p sel_n vb_dac vb_dacc vss
* 1/10 um a unit sets 0.73 uA with about 1% sigma
Xsrc_c0r0 tail vb_dac vss vss sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xsrc_c2r0 tail vb_dac vss vss sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xsrc_c4r0 tail vb_dac vss vss sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xsrc_c1r1 tail vb_dac vss vss sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xsrc_c3r1 tail vb_dac vss vss sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xsrc_c0r2 tail vb_dac vss vss sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xsrc_c2r2 tail vb_dac vss vss sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xsrc_c4r2 tail vb_dac vss vss sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xsrc_c1r3 tail vb_dac vss vss sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xsrc_c3r3 tail vb_dac vss vss sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xsrc_c0r4 tail vb_dac vss vss sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xsrc_c2r4 tail vb_dac vss vss sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xsrc_c4r4 tail vb_dac vss vss sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xsrc_c1r5 tail vb_dac vss vss sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xsrc_c3r5 tail vb_dac vss vss sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xsrc_c0r6 tail vb_dac vss vss sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xsrc_c4r6 tail vb_dac vss vss sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xsrc_c1r7 tail vb_dac vss vss sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xsrc_c3r7 tail vb_dac vss vss sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xsrc_c0r8 tail vb_dac vss vss sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xsrc_c2r8 tail vb_dac vss vss sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xsrc_c4r8 tail vb_dac vss vss sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xsrc_c1r9 tail vb_dac vss vss sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xsrc_c3r9 tail vb_dac vss vss sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xsrc_c0r10 tail vb_dac vss vss sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xsrc_c2r10 tail vb_dac vss vss sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xsrc_c4r10 tail vb_dac vss vss sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xsrc_c1r11 tail vb_dac vss vss sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xsrc_c3r11 tail vb_dac vss vss sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xsrc_c0r12 tail vb_dac vss vss sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xsrc_c2r12 tail vb_dac vss vss sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xsrc_c4r12 tail vb_dac vss vss sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* steering pair, minimum length, 0.5 um a unit keeps the tail above 0.45 V at ss_cold
* two 8 um fingers, so the row is no longer than bit 4's
Xsw_p casc_p sel_p tail vss sg13_lv_nmos w=16u l=0.13u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
Xsw_n casc_n sel_n tail vss sg13_lv_nmos w=16u l=0.13u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
* hv cascodes keep the IF nodes off the lv pair
* two 16 um fingers on one IF drain strip, so the row is no longer than bit 4's
Xcas_p out_p vb_dacc casc_p vss sg13_hv_nmos w=32u l=1u ng=2 as=10.88p ad=6.08p ps=65.36u pd=32.76u
Xcas_n out_n vb_dacc casc_n vss sg13_hv_nmos w=32u l=1u ng=2 as=10.88p ad=6.08p ps=65.36u pd=32.76u
.ends trim_dac_bit5

* Half-step cell
.subckt trim_dac_half out_p out_n sel_p sel_n vb_dac vb_dacc vss
* two unit sources in series carry half the unit current, drawn either side of bit 0
Xsrc_lo_c2r5 mid vb_dac vss vss sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xsrc_hi_c2r7 tail vb_dac mid vss sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* steering pair, minimum length, 0.5 um a unit keeps the tail above 0.45 V at ss_cold
* one finger, because the pair only steers and its matching does not set the step
Xsw_p casc_p sel_p tail vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xsw_n casc_n sel_n tail vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* hv cascodes keep the IF nodes off the lv pair
* one finger, because the cascode only isolates and its matching does not set the step
Xcas_p out_p vb_dacc casc_p vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xcas_n out_n vb_dacc casc_n vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends trim_dac_half
