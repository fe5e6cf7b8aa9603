* orpine-mixer, whole circuit
.subckt orpine_mixer vcc vdd_logic vss rf_p rf_n lo_in_p lo_in_n if_p if_n iref clk rst_n en done
+ trim_load trim_in0 trim_in1 trim_in2 trim_in3 trim_in4 trim_in5
+ trim_code0 trim_code1 trim_code2 trim_code3 trim_code4 trim_code5
xanalog rf_p rf_n lo_in_p lo_in_n if_p if_n iref mute cmp_en cmp_clk
+ trim0 trim1 trim2 trim3 trim4 trim5 cmp vcc vdd_logic vss mixer_analog

* input gates
xbuf_clk clk_g clk vdd_logic vss sg13g2_buf_1
xbuf_rst rst_n_g rst_n vdd_logic vss sg13g2_buf_1
xbuf_en en_g en vdd_logic vss sg13g2_buf_1
xbuf_cmp cmp_g cmp vdd_logic vss sg13g2_buf_1
xbuf_load trim_load_g trim_load vdd_logic vss sg13g2_buf_1
xbuf_i5 trim_in5_g trim_in5 vdd_logic vss sg13g2_buf_1
xbuf_i4 trim_in4_g trim_in4 vdd_logic vss sg13g2_buf_1
xbuf_i3 trim_in3_g trim_in3 vdd_logic vss sg13g2_buf_1
xbuf_i2 trim_in2_g trim_in2 vdd_logic vss sg13g2_buf_1
xbuf_i1 trim_in1_g trim_in1 vdd_logic vss sg13g2_buf_1
xbuf_i0 trim_in0_g trim_in0 vdd_logic vss sg13g2_buf_1

* calibration logic, in[10:0] = {trim_in[5:0], trim_load, cmp, en, rst_n, clk}
* The testbench gives the d_cosim model card cal_logic, which names the compiled image.
* The bridges stand for the synthesised gates, and every analog input sees a kit buffer after them.
ain [trim_in5_g trim_in4_g trim_in3_g trim_in2_g trim_in1_g trim_in0_g trim_load_g cmp_g en_g rst_n_g clk_g]
+ [d_in5 d_in4 d_in3 d_in2 d_in1 d_in0 d_load d_cmp d_en d_rst_n d_clk] to_logic
.model to_logic adc_bridge in_low={vdd_logic/2} in_high={vdd_logic/2}
acal [d_in5 d_in4 d_in3 d_in2 d_in1 d_in0 d_load d_cmp d_en d_rst_n d_clk]
+ [d_code5 d_code4 d_code3 d_code2 d_code1 d_code0
+ d_done d_cmp_clk d_cmp_en d_mute d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0] cal_logic
aout [d_code5 d_code4 d_code3 d_code2 d_code1 d_code0
+ d_done d_cmp_clk d_cmp_en d_mute d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0]
+ [code5_l code4_l code3_l code2_l code1_l code0_l
+ done_l cmp_clk_l cmp_en_l mute_l trim5_l trim4_l trim3_l trim2_l trim1_l trim0_l] from_logic
.model from_logic dac_bridge out_low=0 out_high={vdd_logic} t_rise=0.2n t_fall=0.2n

* output gates
xbuf_done done done_l vdd_logic vss sg13g2_buf_1
xbuf_cclk cmp_clk cmp_clk_l vdd_logic vss sg13g2_buf_1
xbuf_cen cmp_en cmp_en_l vdd_logic vss sg13g2_buf_1
xbuf_mute mute mute_l vdd_logic vss sg13g2_buf_1
xbuf_t5 trim5 trim5_l vdd_logic vss sg13g2_buf_1
xbuf_t4 trim4 trim4_l vdd_logic vss sg13g2_buf_1
xbuf_t3 trim3 trim3_l vdd_logic vss sg13g2_buf_1
xbuf_t2 trim2 trim2_l vdd_logic vss sg13g2_buf_1
xbuf_t1 trim1 trim1_l vdd_logic vss sg13g2_buf_1
xbuf_t0 trim0 trim0_l vdd_logic vss sg13g2_buf_1
xbuf_c5 trim_code5 code5_l vdd_logic vss sg13g2_buf_1
xbuf_c4 trim_code4 code4_l vdd_logic vss sg13g2_buf_1
xbuf_c3 trim_code3 code3_l vdd_logic vss sg13g2_buf_1
xbuf_c2 trim_code2 code2_l vdd_logic vss sg13g2_buf_1
xbuf_c1 trim_code1 code1_l vdd_logic vss sg13g2_buf_1
xbuf_c0 trim_code0 code0_l vdd_logic vss sg13g2_buf_1
.ends orpine_mixer
