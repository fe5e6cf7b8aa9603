two-tone intermodulation, 2.450 and 2.455 GHz at -25 dBm each
.include circuit/mixer_analog.spice

* supplies and reference
vcc vcc 0 {vdd}
vdl vdd_logic 0 {vdd_logic}
iref vcc iref 50u

* two tones, -25 dBm available each from 100 ohm differential (50.3 mV peak EMF each)
.param arf=25.15m alo=0.15
vrf1_p rf_a_p 0 sin(0 {arf} 2.450g 0 0 0)
vrf2_p rf_src_p rf_a_p sin(0 {arf} 2.455g 0 0 0)
vrf1_n rf_a_n 0 sin(0 {arf} 2.450g 0 0 180)
vrf2_n rf_src_n rf_a_n sin(0 {arf} 2.455g 0 0 180)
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

* KLU, which gave the sparse solver's figures at every sign-off corner and factors several times faster
* (note CI: the sparse solver's factoring ran CI over its time limit)
.options klu method=gear reltol=1e-4
.control
save v(if_p) v(if_n)
tran 2p 250n 0 5p
let vif = v(if_p)-v(if_n)
set wr_singlescale
set wr_vecnames
wrdata two_tone.txt vif
.endc
.end
