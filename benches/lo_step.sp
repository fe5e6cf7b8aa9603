LO buffer step response into the quad
.include circuit/mixer_analog.spice

* supplies and reference
vcc vcc 0 {vdd}
vdl vdd_logic 0 {vdd_logic}
iref vcc iref 50u

* RF source idle
rrf_p rf_p 0 50
rrf_n rf_n 0 50

* 20 mV differential step with a 10 ps edge from 100 ohm, at 2 ns
vlo_p lo_src_p 0 pwl(0 0 2n 0 2.01n 10m)
vlo_n lo_src_n 0 pwl(0 0 2n 0 2.01n -10m)
rlo_p lo_src_p lo_in_p 50
rlo_n lo_src_n lo_in_n 50

* IF loads
rif_p if_p 0 10k
rif_n if_n 0 10k
cif_p if_p 0 2p
cif_n if_n 0 2p

* logic held: trim at mid-scale, mute and comparator off
vhi hi 0 {vdd_logic}
rt5 hi trim5 50
rt4 0 trim4 50
rt3 0 trim3 50
rt2 0 trim2 50
rt1 0 trim1 50
rt0 0 trim0 50
rmute 0 mute 50
rcen 0 cmp_en 50
rclk 0 cmp_clk 50

xdut rf_p rf_n lo_in_p lo_in_n if_p if_n iref mute cmp_en cmp_clk
+ trim0 trim1 trim2 trim3 trim4 trim5 cmp vcc vdd_logic 0 mixer_analog
cout cmp 0 5f

.options method=gear reltol=1e-4
.control
save v(xdut.lo_p) v(xdut.lo_n)
tran 0.5p 2.3n 0 0.5p
let vlo = v(xdut.lo_p)-v(xdut.lo_n)

* overshoot against the mean 100 to 200 ps after the step
* The coupling caps make the step droop, so it has no final value to read.
meas tran base avg vlo from=1.8n to=2n
meas tran settled avg vlo from=2.11n to=2.21n
meas tran peak max vlo from=2n to=2.21n
let step = settled-base
let overshoot_pct = 100*(peak-settled)/step
let step_mv = 1e3*step
echo "step_mv = $&step_mv"
echo "overshoot_pct = $&overshoot_pct"
.endc
.end
