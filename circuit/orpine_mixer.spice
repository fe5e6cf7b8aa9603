* orpine-mixer, whole circuit
.subckt orpine_mixer vcc vdd_logic vss rf_p rf_n lo_in_p lo_in_n if_p if_n iref clk rst_n en done
xanalog rf_p rf_n lo_in_p lo_in_n if_p if_n iref mute cmp_en cmp_clk
+ trim0 trim1 trim2 trim3 trim4 trim5 cmp vcc vdd_logic vss mixer_analog

* input gates
xbuf_clk clk_g clk vdd_logic vss sg13g2_buf_1
xbuf_rst rst_n_g rst_n vdd_logic vss sg13g2_buf_1
xbuf_en en_g en vdd_logic vss sg13g2_buf_1
xbuf_cmp cmp_g cmp vdd_logic vss sg13g2_buf_1

* calibration logic, in[3:0] = {cmp, en, rst_n, clk}
* The testbench gives the d_cosim model card cal_logic, which names the compiled image.
* The bridges stand for the synthesised gates, and every analog input sees a kit buffer after them.
ain [cmp_g en_g rst_n_g clk_g] [d_cmp d_en d_rst_n d_clk] to_logic
.model to_logic adc_bridge in_low={vdd_logic/2} in_high={vdd_logic/2}
acal [d_cmp d_en d_rst_n d_clk] [d_done d_cmp_clk d_cmp_en d_mute d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0] cal_logic
aout [d_done d_cmp_clk d_cmp_en d_mute d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0]
+ [done_l cmp_clk_l cmp_en_l mute_l trim5_l trim4_l trim3_l trim2_l trim1_l trim0_l] from_logic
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
.ends orpine_mixer
