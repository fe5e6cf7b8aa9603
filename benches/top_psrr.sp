supply to differential IF gain of the assembled analog top, 1 to 20 MHz
.include circuit/mixer_analog.spice

* supplies and reference, one ripple source at a time
vcc vcc 0 dc {vdd} ac 1
vdl vdd_logic 0 dc {vdd_logic} ac 0
iref vcc iref 50u

* RF and LO sources idle, so the quad sits balanced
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
* The gates follow vdd_logic through the 50 ohm sources, as they would from the logic.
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

* seed the comparator's preamplifier nodes as en low leaves them
* The pair sits at zero current there, and the extracted npn13G2 self-heats, so from scratch the
* operating point can fail. The emitters sit a threshold under vcc on their hold and the
* collectors at vcc. The flat extraction names them after the comparator's instance.
.nodeset v(xdut.xcmp_emit)={vdd-0.67}
.nodeset v(xdut.xcmp_col_p)={vdd} v(xdut.xcmp_col_n)={vdd}

.control
* ripple on vcc
ac dec 20 1meg 20meg
let gain_vcc = db(v(if_p)-v(if_n))
meas ac vcc_gain_db max gain_vcc
set vcc_worst = "$&vcc_gain_db"

* ripple on vdd_logic
alter vcc acmag=0
alter vdl acmag=1
ac dec 20 1meg 20meg
let gain_logic = db(v(if_p)-v(if_n))
meas ac logic_gain_db max gain_logic

* print the worst of the two
let vcc_db = $vcc_worst
let supply_gain_db = (vcc_db+logic_gain_db+abs(vcc_db-logic_gain_db))/2
echo "supply_gain_db = $&supply_gain_db"
.endc
.end
