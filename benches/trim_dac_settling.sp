trim DAC settling after the major-carry code change
.include circuit/mixer_analog.spice
* Name every block, so that a configuration that lists the DAC alone takes the rest as schematic
.include circuit/core.spice
.include circuit/lo_buffer.spice
.include circuit/bias.spice
.include circuit/trim_dac.spice
.include circuit/comparator.spice

* supplies and reference
vcc vcc 0 {vdd}
vdl vdd_logic 0 {vdd_logic}
iref vcc iref 50u

* RF and LO sources idle behind 50 ohm, so the quad sits balanced
rrf_p rf_p 0 50
rrf_n rf_n 0 50
rlo_p lo_in_p 0 50
rlo_n lo_in_n 0 50

* IF loads
rif_p if_p 0 10k
rif_n if_n 0 10k
cif_p if_p 0 2p
cif_n if_n 0 2p

* Trim code from the logic supply through 50 ohm, 1 ns edges
* 011111 at the DC point, the major carry to 100000 at 5 ns, then bit 0 up to 100001 at 60 ns
* for the step of an ordinary code. Mute stays high, as during the search.
vt5 t5s 0 pwl(0 0 5n 0 6n {vdd_logic})
vt4 t4s 0 pwl(0 {vdd_logic} 5n {vdd_logic} 6n 0)
vt3 t3s 0 pwl(0 {vdd_logic} 5n {vdd_logic} 6n 0)
vt2 t2s 0 pwl(0 {vdd_logic} 5n {vdd_logic} 6n 0)
vt1 t1s 0 pwl(0 {vdd_logic} 5n {vdd_logic} 6n 0)
vt0 t0s 0 pwl(0 {vdd_logic} 5n {vdd_logic} 6n 0 60n 0 61n {vdd_logic})
rt5 t5s trim5 50
rt4 t4s trim4 50
rt3 t3s trim3 50
rt2 t2s trim2 50
rt1 t1s trim1 50
rt0 t0s trim0 50
rmute vdd_logic mute 50
rcen 0 cmp_en 50
rclk 0 cmp_clk 50

xdut rf_p rf_n lo_in_p lo_in_n if_p if_n iref mute cmp_en cmp_clk
+ trim0 trim1 trim2 trim3 trim4 trim5 cmp vcc vdd_logic 0 mixer_analog
cout cmp 0 5f

.options method=gear reltol=1e-4
.control
save v(if_p) v(if_n)
tran 20p 120n 0 50p
let vdiff = v(if_p)-v(if_n)
set wr_singlescale
set wr_vecnames
wrdata trim_dac_settling.txt vdiff
.endc
.end
