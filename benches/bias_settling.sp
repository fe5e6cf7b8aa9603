bias power-up settling, supplies and reference ramped over 100 ns
.include circuit/mixer_analog.spice
* Name every block, so that a configuration that lists the bias alone takes the rest as schematic
.include circuit/core.spice
.include circuit/lo_buffer.spice
.include circuit/bias.spice
.include circuit/trim_dac.spice
.include circuit/comparator.spice

* supplies ramped over 100 ns, reference with them
vcc vcc 0 pwl(0 0 100n {vdd})
vdl vdd_logic 0 pwl(0 0 100n {vdd_logic})
gref vcc iref cur='50u*min(time/100n, 1)'

* RF and LO sources idle
rrf_p rf_p 0 50
rrf_n rf_n 0 50
rlo_p lo_in_p 0 50
rlo_n lo_in_n 0 50

* IF loads
rif_p if_p 0 10k
rif_n if_n 0 10k
cif_p if_p 0 2p
cif_n if_n 0 2p

* logic held: trim at mid-scale, mute and comparator off
* The high bit follows vdd_logic through its 50 ohm source, as it would from the logic.
rt5 vdd_logic trim5 50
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
save v(xdut.vb_tail) v(xdut.vb_ef) v(xdut.vb_dac) v(xdut.vb_lo) v(vcc)
tran 1n 1.1u 0 2n

* write the four nets for the post script
let vb_tail = v(xdut.vb_tail)
let vb_ef = v(xdut.vb_ef)
let vb_dac = v(xdut.vb_dac)
let vb_lo = v(xdut.vb_lo)
let vsupply = v(vcc)
set wr_singlescale
set wr_vecnames
wrdata bias_settling.txt vb_tail vb_ef vb_dac vb_lo vsupply
.endc
.end
