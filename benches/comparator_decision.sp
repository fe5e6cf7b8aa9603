comparator decision time, +-1 mV alternating every cycle, the first decision after en included
.include circuit/mixer_analog.spice
* Name every block, so that a configuration that lists the comparator alone takes the rest as schematic
.include circuit/core.spice
.include circuit/lo_buffer.spice
.include circuit/bias.spice
.include circuit/trim_dac.spice
.include circuit/comparator.spice

* supplies and reference, the comparator on its own sources for its current
vcc vcc 0 {vdd}
vdl vdd_logic 0 {vdd_logic}
vcc_cmp vcc_cmp 0 {vdd}
vdl_cmp vdd_logic_cmp 0 {vdd_logic}
iref vcc iref 50u

* IF common mode from the core at its DC point, LO and RF idle, muted at mid-scale as in a search
xbias iref vcc 0 vb_tail vb_rf vb_lo vb_ef vb_dac vb_dacc vb_cmp vb_cmpc bias
xlo lo_in_p lo_in_n lo_p lo_n vb_lo vb_ef vcc 0 lo_buffer
xcore rf_p rf_n lo_p lo_n if_p if_n vb_rf vb_tail mute vdd_logic vcc 0 core
xdac if_p if_n trim0 trim1 trim2 trim3 trim4 trim5 mute vb_dac vb_dacc vdd_logic vcc 0 trim_dac
rlo_p lo_in_p 0 50
rlo_n lo_in_n 0 50
rrf_p rf_p 0 50
rrf_n rf_n 0 50
rif_p if_p 0 10k
rif_n if_n 0 10k
cif_p if_p 0 2p
cif_n if_n 0 2p
rt5 vdd_logic trim5 50
rt4 0 trim4 50
rt3 0 trim3 50
rt2 0 trim2 50
rt1 0 trim1 50
rt0 0 trim0 50
rmute vdd_logic mute 50

* inputs through the IF node's impedance: 1.35 kohm || 10 kohm and 2 pF a side
* The sign flips on each rising edge of the logic clock, where the search moves the DAC, so that
* every decision must flip. The first decision after en is +1 mV, against the cleared output.
.param vstep=1m
vdiff vdiff 0 pwl(0 {-vstep} 100n {-vstep} 101n {vstep} 150n {vstep} 151n {-vstep}
+ 200n {-vstep} 201n {vstep} 250n {vstep} 251n {-vstep} 300n {-vstep} 301n {vstep}
+ 350n {vstep} 351n {-vstep})
bin_p in_src_p 0 v=(v(if_p)+v(if_n))/2+v(vdiff)/2
bin_n in_src_n 0 v=(v(if_p)+v(if_n))/2-v(vdiff)/2
rin_p in_src_p in_p 1189
rin_n in_src_n in_n 1189
cin_p in_p 0 2p
cin_n in_n 0 2p

* en raised on the rising edge at 50 ns and lowered after the sixth decision, as the logic does
* The comparator clock pulses in each low half from 75 ns after en, 20 MHz from 50 ohm.
ven en_src 0 pwl(0 0 50n 0 51n {vdd_logic} 400n {vdd_logic} 401n 0)
ren en_src en 50
vclk clk_src 0 pulse(0 {vdd_logic} 124.5n 1n 1n 24n 50n)
rclk clk_src clk 50

* the logic's input buffer as the load
xdut in_p in_n clk en out vb_cmp vb_cmpc vcc_cmp vdd_logic_cmp 0 comparator
xload out_buf out vdd_logic 0 sg13g2_buf_1

.options method=gear reltol=1e-4
.control
save v(in_p) v(in_n) v(clk) v(en) v(out) i(vcc_cmp) i(vdl_cmp)
tran 20p 500n 0 100p

* write the waveforms for the post script
let clock = v(clk)
let enable = v(en)
let output = v(out)
let vin = v(in_p)-v(in_n)
set wr_singlescale
set wr_vecnames
wrdata comparator_decision.txt clock enable output vin

* supply current on, over a clock period of decisions, and off, before en and after it falls
let ivcc = -i(vcc_cmp)
let ilogic = -i(vdl_cmp)
meas tran ivcc_on avg ivcc from=325n to=375n
meas tran ilogic_on avg ilogic from=325n to=375n
meas tran ivcc_off avg ivcc from=5n to=45n
meas tran ilogic_off avg ilogic from=5n to=45n
meas tran ivcc_after avg ivcc from=450n to=500n
meas tran ivcc_first find ivcc at=124n
let vcc_on_ma = 1e3*ivcc_on
let logic_on_ma = 1e3*ilogic_on
let vcc_off_ma = 1e3*ivcc_off
let logic_off_ma = 1e3*ilogic_off
let vcc_after_ma = 1e3*ivcc_after
let settling_pct = 100*(ivcc_first-ivcc_on)/ivcc_on
echo "vcc_on_ma = $&vcc_on_ma"
echo "logic_on_ma = $&logic_on_ma"
echo "vcc_off_ma = $&vcc_off_ma"
echo "logic_off_ma = $&logic_off_ma"
echo "vcc_after_off_ma = $&vcc_after_ma"
echo "vcc_settling_pct = $&settling_pct"
.endc
.end
