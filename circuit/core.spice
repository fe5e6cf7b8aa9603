* mixer core
.include gm.spice
.include quad.spice
.subckt core rf_p rf_n lo_p lo_n if_p if_n vb_rf vb_tail mute vdd_logic vcc vss
* base and emitter nets sit at this level so that benches can probe them after extraction
xgm rf_p rf_n quad_in_p quad_in_n base_p base_n e_p e_n tail vb_rf mute vdd_logic vcc vss gm
xquad quad_in_p quad_in_n lo_p lo_n if_p if_n vcc vss quad

* tail, 24 units of the bias reference (10u/1u at 50 uA) for 1.2 mA
* Vdsat is near 0.26 V, so the 0.38 V of drain left at hot_wcs keeps it saturated.
xtail tail vb_tail vss vss sg13_hv_nmos w=240u l=1u ng=24 as=48.6p ad=45.6p ps=270u pd=249u
.ends core
