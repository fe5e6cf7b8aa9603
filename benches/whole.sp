whole circuit: power-up, calibration by the logic, then conversion
.include circuit/mixer_analog.spice
.include circuit/orpine_mixer.spice

* supplies ramped over 100 ns, reference with them
vcc vcc 0 pwl(0 0 100n {vdd})
vdl vdd_logic 0 pwl(0 0 100n {vdd_logic})
gref vcc iref cur='50u*min(time/100n, 1)'

* clock, 20 MHz from 50 ohm with 1 ns edges
vclk clk_src 0 pulse(0 {vdd_logic} 110n 1n 1n 24n 50n)
rclk clk_src clk 50

* reset released and enable raised at the end of the ramp
* Reset is asserted again after the trimmed window, which puts the code back to mid-scale, and the
* offset before trim is read there. The post script reads the supply current over the last IF
* period before the reset and fails unless it has settled. Moving t_enable moves the second reset
* and the end of the run with it.
.param t_enable=100n t_reset={t_enable+0.74u}
.csparam t_stop={t_enable+0.795u}
vrst rst_src 0 pwl(0 0 100n 0 101n {vdd_logic} {t_reset} {vdd_logic} {t_reset+1n} 0)
rrst rst_src rst_n 50
ven en_src 0 pwl(0 0 {t_enable} 0 {t_enable+1n} {vdd_logic})
ren en_src en 50

* production load held off, trim_in at code 22, which the search must not take
* The high bits ramp with the logic supply.
vload trim_load_src 0 0
rload trim_load_src trim_load 50
vin_high trim_in_high 0 pwl(0 0 100n {vdd_logic})
rin0 0 trim_in0 50
rin1 trim_in_high trim_in1 50
rin2 trim_in_high trim_in2 50
rin3 0 trim_in3 50
rin4 trim_in_high trim_in4 50
rin5 0 trim_in5 50

* RF at -30 dBm until the reset, so calibration runs with a carrier present
* The carrier stops at the reset, so that a window of whole LO periods reads the offset before trim.
.param arf=14.142m alo=0.15
brf_p rf_src_p 0 v={arf}*sin(2*pi*2.45e9*time)*(time < {t_reset} ? 1 : 0)
brf_n rf_src_n 0 v={-arf}*sin(2*pi*2.45e9*time)*(time < {t_reset} ? 1 : 0)
rrf_p rf_src_p rf_p 50
rrf_n rf_src_n rf_n 50

* LO, 300 mV peak differential EMF from 100 ohm
vlo_p lo_src_p 0 sin(0 {alo} 2.44g 0 0 0)
vlo_n lo_src_n 0 sin(0 {alo} 2.44g 0 0 180)
rlo_p lo_src_p lo_in_p 50
rlo_n lo_src_n lo_in_n 50

* IF loads
rif_p if_p 0 10k
rif_n if_n 0 10k
cif_p if_p 0 2p
cif_n if_n 0 2p
cdone done 0 10f
ccode0 trim_code0 0 10f
ccode1 trim_code1 0 10f
ccode2 trim_code2 0 10f
ccode3 trim_code3 0 10f
ccode4 trim_code4 0 10f
ccode5 trim_code5 0 10f

* compiled calibration logic
.model cal_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/cal_cosim.vvp"]

xdut vcc vdd_logic 0 rf_p rf_n lo_in_p lo_in_n if_p if_n iref clk rst_n en done
+ trim_load trim_in0 trim_in1 trim_in2 trim_in3 trim_in4 trim_in5
+ trim_code0 trim_code1 trim_code2 trim_code3 trim_code4 trim_code5 orpine_mixer

* No interp: with a maximum step above the print step, ngspice wrote garbled waveforms.
* KLU, because the run starts with every supply at zero, where the operating point is trivial.
* At ss_cold and 3.6 V the sparse solver spent 1070 of 2298 s factoring; KLU ran the same deck in
* 930 s, and every figure agreed to 0.0001 mV.
.options klu method=gear reltol=1e-4
.control
* Restore the default trtol, which ngspice lowers to 1 in any deck with XSPICE devices.
set xtrtol=7
save v(if_p) v(if_n) v(rf_p) v(rf_n) v(en) v(done) i(vcc) v(vcc)
+ v(xdut.xanalog.xcore.quad_in_p) v(xdut.xanalog.xcore.quad_in_n)
+ v(xdut.xanalog.xcore.e_p) v(xdut.xanalog.xcore.e_n)
+ v(xdut.xanalog.xlo.ef_p) v(xdut.xanalog.xlo.ef_n) v(xdut.xanalog.vb_lo) v(xdut.xanalog.xbias.rep_e)
+ v(xdut.xanalog.xcmp.col_p) v(xdut.xanalog.xcmp.col_n) v(xdut.xanalog.xcmp.emit)
+ v(vdd_logic) v(xdut.trim0) v(xdut.trim1) v(xdut.trim2) v(xdut.trim3) v(xdut.trim4) v(xdut.trim5)
+ v(trim_code0) v(trim_code1) v(trim_code2) v(trim_code3) v(trim_code4) v(trim_code5)
tran 10p $&t_stop 0 20p

* write the waveforms for the post script
let vif = v(if_p)-v(if_n)
let vrf = v(rf_p)-v(rf_n)
let isupply = -i(vcc)
let vsupply = v(vcc)

* DAC code and its readback as integers, each bit against half the logic supply
let half_logic = v(vdd_logic)/2
let dac_code = 32*(v(xdut.trim5) gt half_logic) + 16*(v(xdut.trim4) gt half_logic)
+ + 8*(v(xdut.trim3) gt half_logic) + 4*(v(xdut.trim2) gt half_logic)
+ + 2*(v(xdut.trim1) gt half_logic) + (v(xdut.trim0) gt half_logic)
let trim_code = 32*(v(trim_code5) gt half_logic) + 16*(v(trim_code4) gt half_logic)
+ + 8*(v(trim_code3) gt half_logic) + 4*(v(trim_code2) gt half_logic)
+ + 2*(v(trim_code1) gt half_logic) + (v(trim_code0) gt half_logic)

set wr_singlescale
set wr_vecnames
wrdata whole.txt vif vrf en done isupply vsupply dac_code trim_code

* highest npn Vce over the whole run, the supply ramp included, every collector-emitter pair
let vce_q1 = v(if_p)-v(xdut.xanalog.xcore.quad_in_p)
let vce_q2 = v(if_n)-v(xdut.xanalog.xcore.quad_in_p)
let vce_q3 = v(if_n)-v(xdut.xanalog.xcore.quad_in_n)
let vce_q4 = v(if_p)-v(xdut.xanalog.xcore.quad_in_n)
let vce_gp = v(xdut.xanalog.xcore.quad_in_p)-v(xdut.xanalog.xcore.e_p)
let vce_gn = v(xdut.xanalog.xcore.quad_in_n)-v(xdut.xanalog.xcore.e_n)
let vce_fp = v(vcc)-v(xdut.xanalog.xlo.ef_p)
let vce_fn = v(vcc)-v(xdut.xanalog.xlo.ef_n)
let vce_rep = v(xdut.xanalog.vb_lo)-v(xdut.xanalog.xbias.rep_e)
let vce_cp = v(xdut.xanalog.xcmp.col_p)-v(xdut.xanalog.xcmp.emit)
let vce_cn = v(xdut.xanalog.xcmp.col_n)-v(xdut.xanalog.xcmp.emit)
let vce_all = vce_q1
let vce_all = vce_all + (vce_q2-vce_all+abs(vce_q2-vce_all))/2
let vce_all = vce_all + (vce_q3-vce_all+abs(vce_q3-vce_all))/2
let vce_all = vce_all + (vce_q4-vce_all+abs(vce_q4-vce_all))/2
let vce_all = vce_all + (vce_gp-vce_all+abs(vce_gp-vce_all))/2
let vce_all = vce_all + (vce_gn-vce_all+abs(vce_gn-vce_all))/2
let vce_all = vce_all + (vce_fp-vce_all+abs(vce_fp-vce_all))/2
let vce_all = vce_all + (vce_fn-vce_all+abs(vce_fn-vce_all))/2
let vce_all = vce_all + (vce_rep-vce_all+abs(vce_rep-vce_all))/2
let vce_all = vce_all + (vce_cp-vce_all+abs(vce_cp-vce_all))/2
let vce_all = vce_all + (vce_cn-vce_all+abs(vce_cn-vce_all))/2
meas tran vce_max_v max vce_all
.endc
.end
