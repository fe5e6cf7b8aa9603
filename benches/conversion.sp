conversion gain, 2.45 GHz RF at -30 dBm to 10 MHz IF
.include circuit/mixer_analog.spice
* Name every block, so that a configuration that lists the core alone takes the rest as schematic
.include circuit/core.spice
.include circuit/lo_buffer.spice
.include circuit/bias.spice
.include circuit/trim_dac.spice
.include circuit/comparator.spice
.include benches/conversion_stimulus.spice

* mute off
rmute 0 mute 50

* emitter resistor replica at the drop it sees, for the tail current
* Take the current from net voltages, because extraction renumbers the tail device. Keep it equal to one side of R_E in gm.spice.
vre_ref re_ref 0 0.09
xre_ref1 re_ref 0 0 rsil w=1u l=37.8u
xre_ref2 re_ref 0 0 rsil w=1u l=37.8u

* follower replicas at the followers' own terminal voltages, for the follower current
* Take the current from net voltages, because the drawn followers share their nets and extraction
* renames them. Keep the replicas equal to xqf_p1 to xqf_n2 of lo_buffer.spice. Each replica draws
* its own mismatch, so the reading holds only without samples.
efr_c fr_c 0 vcc 0 1
efr_bp fr_b_p 0 xdut.xlo.fb_p 0 1
efr_ep fr_ref_p 0 xdut.xlo.ef_p 0 1
vfr_p fr_e_p fr_ref_p 0
xfr_p1 fr_c fr_b_p fr_e_p 0 npn13G2 Nx=10
xfr_p2 fr_c fr_b_p fr_e_p 0 npn13G2 Nx=10
efr_bn fr_b_n 0 xdut.xlo.fb_n 0 1
efr_en fr_ref_n 0 xdut.xlo.ef_n 0 1
vfr_n fr_e_n fr_ref_n 0
xfr_n1 fr_c fr_b_n fr_e_n 0 npn13G2 Nx=10
xfr_n2 fr_c fr_b_n fr_e_n 0 npn13G2 Nx=10

* zero-bias Cje of one quad transistor (six Nx=10), for the sizing ratio
vcje_b cje_b 0 dc 0 ac 1
vcje_e cje_e 0 dc 0
xcje1 0 cje_b cje_e 0 npn13G2 Nx=10
xcje2 0 cje_b cje_e 0 npn13G2 Nx=10
xcje3 0 cje_b cje_e 0 npn13G2 Nx=10
xcje4 0 cje_b cje_e 0 npn13G2 Nx=10
xcje5 0 cje_b cje_e 0 npn13G2 Nx=10
xcje6 0 cje_b cje_e 0 npn13G2 Nx=10

* KLU, which gave the sparse solver's figures at every sign-off corner and factors several times faster
* (note CI: the sparse solver's factoring ran CI over its time limit)
.options klu method=gear reltol=1e-4
.control
* measure Cje at the LO frequency
ac lin 1 2.44g 2.44g
let cje = abs(imag(i(vcje_e)))/(2*pi*2.44e9)
let cje_f = cje

* run the conversion
save v(if_p) v(if_n) v(rf_p) v(rf_n) v(xdut.lo_p) v(xdut.lo_n) v(xdut.xcore.quad_in_p) v(xdut.xcore.quad_in_n)
+ v(xdut.xcore.base_p) v(xdut.xcore.base_n) v(xdut.xcore.e_p) v(xdut.xcore.e_n) v(xdut.xcore.tail) i(vre_ref) i(vcc)
+ v(vcc) v(xdut.xlo.ef_p) v(xdut.xlo.ef_n) i(vfr_p) i(vfr_n)
tran 10p 150n 0 10p

* write the waveforms for the post script
let vif = v(if_p)-v(if_n)
let vrf = v(rf_p)-v(rf_n)
let vlo = v(xdut.lo_p)-v(xdut.lo_n)
set wr_singlescale
set wr_vecnames
wrdata conversion.txt vif vrf vlo

* operating-point margins over the window
let ief_p = i(vfr_p)
let ief_n = i(vfr_n)
let vbc_q1 = v(xdut.lo_p)-v(if_p)
let vbc_q2 = v(xdut.lo_n)-v(if_n)
let vbc_q3 = v(xdut.lo_p)-v(if_n)
let vbc_q4 = v(xdut.lo_n)-v(if_p)
let vbc_gp = v(xdut.xcore.base_p)-v(xdut.xcore.quad_in_p)
let vbc_gn = v(xdut.xcore.base_n)-v(xdut.xcore.quad_in_n)
let itail = (v(xdut.xcore.e_p)+v(xdut.xcore.e_n)-2*v(xdut.xcore.tail))*abs(i(vre_ref))/0.09
meas tran ief_p_min min ief_p from=50n to=150n
meas tran ief_n_min min ief_n from=50n to=150n
meas tran vbc_q1_max max vbc_q1 from=50n to=150n
meas tran vbc_q2_max max vbc_q2 from=50n to=150n
meas tran vbc_q3_max max vbc_q3 from=50n to=150n
meas tran vbc_q4_max max vbc_q4 from=50n to=150n
meas tran vbc_gp_max max vbc_gp from=50n to=150n
meas tran vbc_gn_max max vbc_gn from=50n to=150n
meas tran tail_min min v(xdut.xcore.tail) from=50n to=150n

* collector-emitter voltage of the quad, the pair and the followers
let vce_q1 = v(if_p)-v(xdut.xcore.quad_in_p)
let vce_q2 = v(if_n)-v(xdut.xcore.quad_in_p)
let vce_q3 = v(if_n)-v(xdut.xcore.quad_in_n)
let vce_q4 = v(if_p)-v(xdut.xcore.quad_in_n)
let vce_gp = v(xdut.xcore.quad_in_p)-v(xdut.xcore.e_p)
let vce_gn = v(xdut.xcore.quad_in_n)-v(xdut.xcore.e_n)
let vce_fp = v(vcc)-v(xdut.xlo.ef_p)
let vce_fn = v(vcc)-v(xdut.xlo.ef_n)
meas tran vce_q1_max max vce_q1 from=50n to=150n
meas tran vce_q2_max max vce_q2 from=50n to=150n
meas tran vce_q3_max max vce_q3 from=50n to=150n
meas tran vce_q4_max max vce_q4 from=50n to=150n
meas tran vce_gp_max max vce_gp from=50n to=150n
meas tran vce_gn_max max vce_gn from=50n to=150n
meas tran vce_fp_max max vce_fp from=50n to=150n
meas tran vce_fn_max max vce_fn from=50n to=150n
meas tran itail_avg avg itail from=50n to=150n
let isupply = -i(vcc)
meas tran isupply_avg avg isupply from=50n to=150n

* print the margins
let follower_min_ma = 1e3*(ief_p_min+ief_n_min-abs(ief_p_min-ief_n_min))/2
let vbc_q12 = (vbc_q1_max+vbc_q2_max+abs(vbc_q1_max-vbc_q2_max))/2
let vbc_q34 = (vbc_q3_max+vbc_q4_max+abs(vbc_q3_max-vbc_q4_max))/2
let quad_vbc_max_v = (vbc_q12+vbc_q34+abs(vbc_q12-vbc_q34))/2
let gm_vbc_max_v = (vbc_gp_max+vbc_gn_max+abs(vbc_gp_max-vbc_gn_max))/2
let tail_min_v = tail_min
let vce_quad_12 = (vce_q1_max+vce_q2_max+abs(vce_q1_max-vce_q2_max))/2
let vce_quad_34 = (vce_q3_max+vce_q4_max+abs(vce_q3_max-vce_q4_max))/2
let vce_quad = (vce_quad_12+vce_quad_34+abs(vce_quad_12-vce_quad_34))/2
let vce_pair = (vce_gp_max+vce_gn_max+abs(vce_gp_max-vce_gn_max))/2
let vce_follower = (vce_fp_max+vce_fn_max+abs(vce_fp_max-vce_fn_max))/2
let vce_core = (vce_quad+vce_pair+abs(vce_quad-vce_pair))/2
let vce_max_v = (vce_core+vce_follower+abs(vce_core-vce_follower))/2
let i_q = itail_avg/2
echo "follower_min_ma = $&follower_min_ma"
echo "quad_vbc_max_v = $&quad_vbc_max_v"
echo "gm_vbc_max_v = $&gm_vbc_max_v"
echo "tail_min_v = $&tail_min_v"
echo "vce_quad_v = $&vce_quad"
echo "vce_pair_v = $&vce_pair"
echo "vce_follower_v = $&vce_follower"
echo "vce_max_v = $&vce_max_v"
let supply_current_ma = 1e3*isupply_avg
echo "supply_current_ma = $&supply_current_ma"

* hand Cje and I_Q to the post script
echo "cje i_q" > conversion_op.txt
echo "$&ac1.cje_f $&i_q" >> conversion_op.txt
.endc
.end
