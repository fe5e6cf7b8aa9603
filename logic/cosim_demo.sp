Calibration logic co-simulation demo

.param vdd_logic=1.2
.param offset=12.3m
.csparam expected_code={max(0, min(63, floor((offset + 50.8m) / 1.6m)))}

* Clock, reset and enable
vclk clk 0 pulse(0 {vdd_logic} 10n 1n 1n 24n 50n)
vrst rst_n 0 pwl(0 0 100n 0 101n {vdd_logic})
ven en 0 pwl(0 0 300n 0 301n {vdd_logic})

* Load held off, with a code on trim_in that the search must not take
vload trim_load 0 0
vin5 trim_in5 0 0
vin4 trim_in4 0 {vdd_logic}
vin3 trim_in3 0 0
vin2 trim_in2 0 {vdd_logic}
vin1 trim_in1 0 {vdd_logic}
vin0 trim_in0 0 0

* IF residue in volts, trim bits and the half-LSB source steered by mute
bres residue 0 v = {offset}
+ + (63 - 2 * (32*v(trim5) + 16*v(trim4) + 8*v(trim3) + 4*v(trim2) + 2*v(trim1) + v(trim0)) / {vdd_logic}) * 0.8m
+ + (2 * v(mute) / {vdd_logic} - 1) * 0.4m
rres residue 0 1meg

* Comparator, low while disabled
bcmp cmp 0 v = v(cmp_en) * (0.5 + 0.5 * tanh(v(residue) / 50u))
rcmp cmp 0 1meg

* Logic inputs, in[10:0] = {trim_in[5:0], trim_load, cmp, en, rst_n, clk}
ain [trim_in5 trim_in4 trim_in3 trim_in2 trim_in1 trim_in0 trim_load cmp en rst_n clk]
+ [d_in5 d_in4 d_in3 d_in2 d_in1 d_in0 d_load d_cmp d_en d_rst_n d_clk] to_logic
.model to_logic adc_bridge in_low={vdd_logic/2} in_high={vdd_logic/2}

* Calibration logic in Icarus
* ngspice lowers the case of sim_args, so a path with capitals needs a link of its own.
acal [d_in5 d_in4 d_in3 d_in2 d_in1 d_in0 d_load d_cmp d_en d_rst_n d_clk]
+ [d_code5 d_code4 d_code3 d_code2 d_code1 d_code0
+ d_done d_cmp_clk d_cmp_en d_mute d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0] cal_logic
.model cal_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/cal_cosim.vvp"]

* Logic outputs, out[15:0] = {trim_code[5:0], done, cmp_clk, cmp_en, mute, trim[5:0]}
aout [d_code5 d_code4 d_code3 d_code2 d_code1 d_code0
+ d_done d_cmp_clk d_cmp_en d_mute d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0]
+ [trim_code5 trim_code4 trim_code3 trim_code2 trim_code1 trim_code0
+ done cmp_clk cmp_en mute trim5 trim4 trim3 trim2 trim1 trim0] from_logic
.model from_logic dac_bridge out_low=0 out_high={vdd_logic}
rdone done 0 1meg

.control
set num_threads=1
tran 0.5n 1.5u

* Preset the times, because a failed meas leaves its vector as it was
* Compare with gt, lt and ne, since > and < redirect output in a control line
let en_time = -1
let done_time = -1
let sixth_pulse = -1
let seventh_pulse = -1
let pulse_width = -1
meas tran en_time when v(en)=0.6 rise=1
meas tran done_time when v(done)=0.6 rise=1
meas tran final_residue find v(residue) at=1.45u

* Count the comparator pulses, one a bit, each a low half of the clock
meas tran sixth_pulse when v(cmp_clk)=0.6 rise=6
meas tran seventh_pulse when v(cmp_clk)=0.6 rise=7
meas tran pulse_width trig v(cmp_clk) val=0.6 rise=1 targ v(cmp_clk) val=0.6 fall=1

* Read the code at the end of the run
let end_index = length(time) - 1
let bit5 = v(trim5)[end_index] gt 0.6
let bit4 = v(trim4)[end_index] gt 0.6
let bit3 = v(trim3)[end_index] gt 0.6
let bit2 = v(trim2)[end_index] gt 0.6
let bit1 = v(trim1)[end_index] gt 0.6
let bit0 = v(trim0)[end_index] gt 0.6
let code = 32*bit5 + 16*bit4 + 8*bit3 + 4*bit2 + 2*bit1 + bit0
let readback = 32*(v(trim_code5)[end_index] gt 0.6) + 16*(v(trim_code4)[end_index] gt 0.6)
+ + 8*(v(trim_code3)[end_index] gt 0.6) + 4*(v(trim_code2)[end_index] gt 0.6)
+ + 2*(v(trim_code1)[end_index] gt 0.6) + (v(trim_code0)[end_index] gt 0.6)
let cal_time_us = (done_time - en_time) * 1e6
let residue_mv = final_residue * 1e3
let pulse_width_ns = pulse_width * 1e9

echo "trim[5:0] $&bit5$&bit4$&bit3$&bit2$&bit1$&bit0"
print code expected_code readback
print done_time cal_time_us residue_mv pulse_width_ns

* Exit with an error unless done rose in time with the expected code
if en_time lt 0 or done_time lt en_time
  echo "cosim_demo: done never rose"
  quit 1
end
if sixth_pulse lt 0 or seventh_pulse gt 0
  echo "cosim_demo: cmp_clk did not pulse exactly six times"
  quit 1
end
if pulse_width_ns lt 24.5 or pulse_width_ns gt 25.5
  echo "cosim_demo: cmp_clk pulse is not a low half of the clock"
  quit 1
end
if code ne expected_code
  echo "cosim_demo: code differs from the expected one"
  quit 1
end
if readback ne code
  echo "cosim_demo: trim_code differs from the code in use"
  quit 1
end
if cal_time_us gt 1.5
  echo "cosim_demo: calibration took longer than 1.5 us"
  quit 1
end
.endc

.end
