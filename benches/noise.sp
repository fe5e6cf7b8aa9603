noise of the core at the two switched LO states
.include circuit/mixer_analog.spice

* supplies and reference
vcc vcc 0 {vdd}
vdl vdd_logic 0 {vdd_logic}
iref_a vcc iref_a 50u
iref_g vcc iref_g 50u
iref_l vcc iref_l 50u
iref_h vcc iref_h 50u

* RF source, 1 V of differential EMF for the ac runs, 100 ohm
vrf rf_src_p rf_src_n dc 0 ac 1
vrf_ref rf_src_n 0 0
rrf_p rf_src_p rf_p 50
rrf_n rf_src_n rf_n 50

* core held at a switched state through the follower's output impedance, about 25 ohm
* The state sign is a parameter, so one deck runs both states with the same devices.
.param state=1 hold=0.12
xbias_a iref_a vcc 0 vb_tail_a vb_rf_a vb_lo_a vb_ef_a vb_dac_a vb_dacc_a vb_cmp_a vb_cmpc_a bias
vhold_p hold_p vb_lo_a {state*hold}
vhold_n hold_n vb_lo_a {-state*hold}
rlo_p hold_p lo_p 25
rlo_n hold_n lo_n 25
xcore_a rf_p rf_n lo_p lo_n if_p if_n vb_rf_a vb_tail_a 0 vdd_logic vcc 0 core
rif_p if_p 0 10k
rif_n if_n 0 10k
cif_p if_p 0 2p
cif_n if_n 0 2p
iz 0 if_p dc 0 ac 0

* trim DAC at mid-scale and the idle comparator on the IF nodes, as after calibration
* The DAC's long-channel sources add about a fifth of the loads' noise current, and the
* preamplifier stays biased with its clock gated off.
rt5 vdd_logic trim5 50
rt4 0 trim4 50
rt3 0 trim3 50
rt2 0 trim2 50
rt1 0 trim1 50
rt0 0 trim0 50
rcen 0 cmp_en 50
rclk 0 cmp_clk 50
xdac_a if_p if_n trim0 trim1 trim2 trim3 trim4 trim5 0 vb_dac_a vb_dacc_a vdd_logic vcc 0 trim_dac
xcmp_a if_p if_n cmp_clk cmp_en cmp vb_cmp_a vb_cmpc_a vcc vdd_logic 0 comparator
cout cmp 0 5f

* a copy of the DAC and comparator on held IF nodes, for their noise current at the IF
* The switched states are read at the RF, where the DAC cascodes and the preamplifier's input
* capacitance pass several times the noise that they give at 10 MHz. The copy measures their
* share at both frequencies, and the control section moves it to the IF.
xbias_h iref_h vcc 0 vb_tail_h vb_rf_h vb_lo_h vb_ef_h vb_dac_h vb_dacc_h vb_cmp_h vb_cmpc_h bias
vifh_p ifh_src_p 0 dc {0.68*vdd}
vifh_n ifh_src_n 0 dc {0.68*vdd}
vsense_p ifh_src_p ifh_p 0
vsense_n ifh_src_n ifh_n 0
xdac_h ifh_p ifh_n trim0 trim1 trim2 trim3 trim4 trim5 0 vb_dac_h vb_dacc_h vdd_logic vcc 0 trim_dac
xcmp_h ifh_p ifh_n cmp_clk cmp_en cmp_h vb_cmp_h vb_cmpc_h vcc vdd_logic 0 comparator

* hold the bias outputs that no block of a copy takes, and vb_lo, which only the held LO takes
* Left open they give the operating point's first matrix a singular row, and gmin stepping then
* fails with the comparators extracted. 1 Gohm draws under 3 nA.
rfree_a1 vb_lo_a 0 1g
rfree_a2 vb_ef_a 0 1g
rfree_h1 vb_tail_h 0 1g
rfree_h2 vb_rf_h 0 1g
rfree_h3 vb_lo_h 0 1g
rfree_h4 vb_ef_h 0 1g

* seed the comparators' preamplifier nodes as en low leaves them
* The pair sits at zero current there, and the extracted npn13G2 self-heats; from scratch, gmin
* and source stepping then fail. The emitters sit a threshold under vcc on their hold and the
* collectors at vcc.
.nodeset v(xcmp_a.emit)={vdd-0.67} v(xcmp_h.emit)={vdd-0.67}
.nodeset v(xcmp_a.col_p)={vdd} v(xcmp_a.col_n)={vdd} v(xcmp_h.col_p)={vdd} v(xcmp_h.col_n)={vdd}
couth cmp_h 0 5f
* differential current out of the held nodes, 1 V per mA
hsense_p sense sense_mid vsense_p 1k
hsense_n sense_mid 0 vsense_n -1k

* the same core with its IF nodes held, for the transconductance into the quad
vrfg rfg_src_p rfg_src_n dc 0 ac 1
vrfg_ref rfg_src_n 0 0
rrfg_p rfg_src_p rfg_p 50
rrfg_n rfg_src_n rfg_n 50
xbias_g iref_g vcc 0 vb_tail_g vb_rf_g vb_lo_g vb_ef_g vb_dac_g vb_dacc_g vb_cmp_g vb_cmpc_g bias
vholdg_p holdg_p vb_lo_g {state*hold}
vholdg_n holdg_n vb_lo_g {-state*hold}
rlog_p holdg_p log_p 25
rlog_n holdg_n log_n 25
xcore_g rfg_p rfg_n log_p log_n ifg_p ifg_n vb_rf_g vb_tail_g 0 vdd_logic vcc 0 core
rfree_g1 vb_lo_g 0 1g
rfree_g2 vb_ef_g 0 1g
rfree_g3 vb_dac_g 0 1g
rfree_g4 vb_dacc_g 0 1g
rfree_g5 vb_cmp_g 0 1g
rfree_g6 vb_cmpc_g 0 1g
vifg_p ifg_p 0 dc {0.68*vdd}
vifg_n ifg_n 0 dc {0.68*vdd}
* differential current into the held nodes, 1 V per mA: the noise injected ahead of the switches
hsenseg_p senseg senseg_mid vifg_p 1k
hsenseg_n senseg_mid 0 vifg_n -1k

* the LO buffer into a core, for the LO amplitude at the quad bases
xbias_l iref_l vcc 0 vb_tail_l vb_rf_l vb_lo_l vb_ef_l vb_dac_l vb_dacc_l vb_cmp_l vb_cmpc_l bias
vlo_p lo_src_p 0 dc 0 sin(0 0.15 2.44g 0 0 0)
vlo_n lo_src_n 0 dc 0 sin(0 0.15 2.44g 0 0 180)
rlo_sp lo_src_p lo_in_p 50
rlo_sn lo_src_n lo_in_n 50
xlo_l lo_in_p lo_in_n lol_p lol_n vb_lo_l vb_ef_l vcc 0 lo_buffer
xcore_l rfl_p rfl_n lol_p lol_n ifl_p ifl_n vb_rf_l vb_tail_l 0 vdd_logic vcc 0 core
rfree_l1 vb_dac_l 0 1g
rfree_l2 vb_dacc_l 0 1g
rfree_l3 vb_cmp_l 0 1g
rfree_l4 vb_cmpc_l 0 1g
rrfl_p rfl_p 0 50
rrfl_n rfl_n 0 50
rifl_p ifl_p 0 10k
rifl_n ifl_n 0 10k
cifl_p ifl_p 0 2p
cifl_n ifl_n 0 2p

* quad instances per transistor, as in quad.spice
.param quad_instances=6
.csparam quad_count={quad_instances}

* emitter resistor replica at the drop it sees, for the tail current
* Take the current from net voltages, because extraction renumbers the tail device. Keep it equal to one side of R_E in gm.spice.
vre_ref re_ref 0 0.09
xre_ref1 re_ref 0 0 rsil w=1u l=37.8u
xre_ref2 re_ref 0 0 rsil w=1u l=37.8u

* one quad instance at its share of the on-state pair current, for the base resistance
* A bench copy stays schematic, where the quad's own devices are renumbered by extraction.
vrb_b rb_b 0 0
irb rb_e 0 {0.6m/quad_instances}
xrb rb_b rb_b rb_e 0 npn13G2 Nx=10

* zero-bias Cje of one quad instance
vcje_b cje_b 0 dc 0 ac 0
vcje_e cje_e 0 dc 0
xcje 0 cje_b cje_e 0 npn13G2 Nx=10

* KLU breaks .noise. The plain Newton start stays: without it the operating point at tt failed
* (note Noise: the operating point without the plain Newton start).
.options sparse

* simulation temperature as a voltage, for the post script
btemp temp_node 0 v=temper
rtemp temp_node 0 1meg
.control
* Figures pass between analyses as control variables, because each analysis opens its own plot.
* Announce each analysis on its own line, so that the post script can name the one that failed,
* because ngspice goes on after a failed operating point and reads the last good plot.

* operating point: pair current, base resistance of one quad transistor, temperature
echo "analysis: operating point"
op
let value = (v(xcore_a.e_p)+v(xcore_a.e_n)-2*v(xcore_a.tail))*abs(i(vre_ref))/0.09/2
set i_q = "$&value"
let value = 1/(quad_count*@q.xrb.qnpn13g2[gx]) + 25
set rb = "$&value"
let value = v(temp_node)
set temp_c = "$&value"

* state A
alterparam state=1
reset
echo "analysis: state A noise"
noise v(if_p,if_n) vrf lin 1 2.45g 2.45g
let value = inoise_spectrum^2
set in_a = "$&value"
echo "analysis: state A transconductance"
ac lin 1 2.45g 2.45g
let value = mag(i(vifg_p)-i(vifg_n))
set gm_a = "$&value"
echo "analysis: state A injected noise"
noise v(senseg) vrfg lin 1 2.45g 2.45g
let value = inoise_spectrum^2
set inj_a = "$&value"

* state B
alterparam state=-1
reset
echo "analysis: state B noise"
noise v(if_p,if_n) vrf lin 1 2.45g 2.45g
let value = inoise_spectrum^2
set in_b = "$&value"
echo "analysis: state B transconductance"
ac lin 1 2.45g 2.45g
let value = mag(i(vifg_p)-i(vifg_n))
set gm_b = "$&value"
echo "analysis: state B injected noise"
noise v(senseg) vrfg lin 1 2.45g 2.45g
let value = inoise_spectrum^2
set inj_b = "$&value"

* one side's IF load at 10 MHz
alter vrf acmag=0
alter vrfg acmag=0
alter iz acmag=1
echo "analysis: IF load"
ac lin 1 10meg 10meg
let value = mag(v(if_p))
set z_load = "$&value"
alter iz acmag=0

* Cje at the LO frequency
alter vcje_b acmag=1
echo "analysis: quad Cje"
ac lin 1 2.44g 2.44g
let value = quad_count*abs(imag(i(vcje_e)))/(2*pi*2.44e9)
set cje = "$&value"

* noise current of the DAC and comparator at the IF and at the RF
echo "analysis: DAC and comparator noise at the IF"
noise v(sense) vrf lin 1 10meg 10meg
let value = (onoise_spectrum/1k)^2
set if_extra = "$&value"
echo "analysis: DAC and comparator noise at the RF"
noise v(sense) vrf lin 1 2.45g 2.45g
let value = (onoise_spectrum/1k)^2
set rf_extra = "$&value"
echo "dac_comparator_if_a2 = $if_extra"
echo "dac_comparator_rf_a2 = $rf_extra"

* LO amplitude at the quad bases, 2 LO periods after 8 of settling
echo "analysis: LO amplitude"
tran 2p 4.1n 0 5p
let vlo = v(lol_p)-v(lol_n)
meas tran vlo_max max vlo from=3.28n to=4.1n
meas tran vlo_min min vlo from=3.28n to=4.1n
let v_lo = (vlo_max-vlo_min)/2
echo "analysis: done"

* hand the figures to the post script, with the DAC and comparator noise at the IF
let gain_a = $gm_a*$z_load
let gain_b = $gm_b*$z_load
let moved = ($if_extra - $rf_extra)*$z_load^2
let onoise_a = $in_a*gain_a^2 + moved
let onoise_b = $in_b*gain_b^2 + moved
let inject_a = $inj_a*gain_a^2
let inject_b = $inj_b*gain_b^2
echo "onoise_a onoise_b inject_a inject_b gain_a gain_b i_q v_lo f_lo cje rb temp_c z_load" > noise.txt
echo "$&onoise_a $&onoise_b $&inject_a $&inject_b $&gain_a $&gain_b $i_q $&v_lo 2.44e9 $cje $rb $temp_c $z_load" >> noise.txt
.endc
.end
