conversion gain, 2.45 GHz RF at -30 dBm to 10 MHz IF
.include circuit/mixer_analog.spice

* supplies and reference
vcc vcc 0 {vdd}
vdl vdd_logic 0 {vdd_logic}
iref vcc iref 50u

* RF, -30 dBm available from 100 ohm differential (28.3 mV peak EMF)
.param arf=14.142m alo=0.15
vrf_p rf_src_p 0 sin(0 {arf} 2.45g 0 0 0)
vrf_n rf_src_n 0 sin(0 {arf} 2.45g 0 0 180)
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

* zero-bias Cje of one quad transistor (six Nx=10), for the sizing ratio
vcje_b cje_b 0 dc 0 ac 1
vcje_e cje_e 0 dc 0
xcje1 0 cje_b cje_e 0 npn13G2 Nx=10
xcje2 0 cje_b cje_e 0 npn13G2 Nx=10
xcje3 0 cje_b cje_e 0 npn13G2 Nx=10
xcje4 0 cje_b cje_e 0 npn13G2 Nx=10
xcje5 0 cje_b cje_e 0 npn13G2 Nx=10
xcje6 0 cje_b cje_e 0 npn13G2 Nx=10

.options method=gear reltol=1e-4
.control
* measure Cje at the LO frequency
ac lin 1 2.44g 2.44g
let cje = abs(imag(i(vcje_e)))/(2*pi*2.44e9)
let cje_f = cje

* run the conversion
save v(if_p) v(if_n) v(rf_p) v(rf_n) v(xdut.lo_p) v(xdut.lo_n) v(xdut.xcore.quad_in_p) v(xdut.xcore.quad_in_n)
+ v(xdut.xcore.xgm.base_p) v(xdut.xcore.xgm.base_n) v(xdut.xcore.tail)
+ @q.xdut.xlo.xqf_p1.qnpn13g2[ie] @q.xdut.xlo.xqf_p2.qnpn13g2[ie]
+ @q.xdut.xlo.xqf_n1.qnpn13g2[ie] @q.xdut.xlo.xqf_n2.qnpn13g2[ie] @n.xdut.xcore.xtail.nsg13_hv_nmos[ids]
tran 10p 300n 0 10p

* write the waveforms for the post script
let vif = v(if_p)-v(if_n)
let vrf = v(rf_p)-v(rf_n)
let vlo = v(xdut.lo_p)-v(xdut.lo_n)
set wr_singlescale
set wr_vecnames
wrdata conversion.txt vif vrf vlo

* operating-point margins over the window
let ief_p = -(@q.xdut.xlo.xqf_p1.qnpn13g2[ie] + @q.xdut.xlo.xqf_p2.qnpn13g2[ie])
let ief_n = -(@q.xdut.xlo.xqf_n1.qnpn13g2[ie] + @q.xdut.xlo.xqf_n2.qnpn13g2[ie])
let vbc_q1 = v(xdut.lo_p)-v(if_p)
let vbc_q2 = v(xdut.lo_n)-v(if_n)
let vbc_q3 = v(xdut.lo_p)-v(if_n)
let vbc_q4 = v(xdut.lo_n)-v(if_p)
let vbc_gp = v(xdut.xcore.xgm.base_p)-v(xdut.xcore.quad_in_p)
let vbc_gn = v(xdut.xcore.xgm.base_n)-v(xdut.xcore.quad_in_n)
let itail = @n.xdut.xcore.xtail.nsg13_hv_nmos[ids]
meas tran ief_p_min min ief_p from=100n to=300n
meas tran ief_n_min min ief_n from=100n to=300n
meas tran vbc_q1_max max vbc_q1 from=100n to=300n
meas tran vbc_q2_max max vbc_q2 from=100n to=300n
meas tran vbc_q3_max max vbc_q3 from=100n to=300n
meas tran vbc_q4_max max vbc_q4 from=100n to=300n
meas tran vbc_gp_max max vbc_gp from=100n to=300n
meas tran vbc_gn_max max vbc_gn from=100n to=300n
meas tran tail_min min v(xdut.xcore.tail) from=100n to=300n
meas tran itail_avg avg itail from=100n to=300n

* print the margins
let follower_min_ma = 1e3*(ief_p_min+ief_n_min-abs(ief_p_min-ief_n_min))/2
let vbc_q12 = (vbc_q1_max+vbc_q2_max+abs(vbc_q1_max-vbc_q2_max))/2
let vbc_q34 = (vbc_q3_max+vbc_q4_max+abs(vbc_q3_max-vbc_q4_max))/2
let quad_vbc_max_v = (vbc_q12+vbc_q34+abs(vbc_q12-vbc_q34))/2
let gm_vbc_max_v = (vbc_gp_max+vbc_gn_max+abs(vbc_gp_max-vbc_gn_max))/2
let tail_min_v = tail_min
let i_q = itail_avg/2
echo "follower_min_ma = $&follower_min_ma"
echo "quad_vbc_max_v = $&quad_vbc_max_v"
echo "gm_vbc_max_v = $&gm_vbc_max_v"
echo "tail_min_v = $&tail_min_v"

* hand Cje and I_Q to the post script
echo "cje i_q" > conversion_op.txt
echo "$&ac1.cje_f $&i_q" >> conversion_op.txt
.endc
.end
