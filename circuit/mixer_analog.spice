* mixer analog top
.subckt mixer_analog rf_p rf_n lo_in_p lo_in_n if_p if_n iref mute cmp_en cmp_clk
+ trim0 trim1 trim2 trim3 trim4 trim5 cmp vcc vdd_logic vss
xbias iref vcc vss vb_tail vb_rf vb_lo vb_ef vb_dac vb_dacc vb_cmp vb_cmpc bias
xlo lo_in_p lo_in_n lo_p lo_n vb_lo vb_ef vcc vss lo_buffer
xcore rf_p rf_n lo_p lo_n if_p if_n vb_rf vb_tail mute vdd_logic vcc vss core
xdac if_p if_n trim0 trim1 trim2 trim3 trim4 trim5 mute vb_dac vb_dacc vdd_logic vcc vss trim_dac
xcmp if_p if_n cmp_clk cmp_en cmp vb_cmp vb_cmpc vcc vdd_logic vss comparator
.ends mixer_analog
