* LO buffer
.subckt lo_buffer lo_in_p lo_in_n lo_p lo_n vb_lo vb_ef vcc vss

* input coupling, 1 pF = 65 ohm at 2.44 GHz against a base input of several kohm
xci_p lo_in_p fb_p cap_cmim w=25.8u l=25.8u
xci_n lo_in_n fb_n cap_cmim w=25.8u l=25.8u

* follower bases near vcc, 3 kohm: about 8 mV of base-current drop
* Vce of the followers is one Vbe, far from the 1.5 V limit at any supply.
xrbf_p vcc fb_p vss rppd w=0.5u l=5.57u
xrbf_n vcc fb_n vss rppd w=0.5u l=5.57u

* followers, two Nx=10 each at 1.3 mA
xqf_p1 vcc fb_p ef_p vss npn13G2 Nx=10
xqf_p2 vcc fb_p ef_p vss npn13G2 Nx=10
xqf_n1 vcc fb_n ef_n vss npn13G2 Nx=10
xqf_n2 vcc fb_n ef_n vss npn13G2 Nx=10

* follower sinks, 52 units of the bias reference for 2.6 mA
* Each must carry the Cje and Cbc current of the two quad transistors it turns off without cutting off.
* Each is drawn as one upright column of its 52 fingers along the block's outer edge.
xsk_p ef_p vb_ef vss vss sg13_hv_nmos w=520u l=1u ng=52 as=102p ad=98.8p ps=560u pd=540u
xsk_n ef_n vb_ef vss vss sg13_hv_nmos w=520u l=1u ng=52 as=102p ad=98.8p ps=560u pd=540u

* coupling to the quad bases, 3 pF against about 0.4 pF of quad input
xcq_p ef_p lo_p cap_cmim w=44.7u l=44.7u
xcq_n ef_n lo_n cap_cmim w=44.7u l=44.7u

* quad base dc from the load replica, 2 kohm
* 2 um wide, because a mismatch of the two returns turns supply ripple on the quad bases into a
* differential LO-port signal, which the pair currents' own mismatch passes to the IF.
xrq_p vb_lo lo_p vss rppd w=2u l=14.48u
xrq_n vb_lo lo_n vss rppd w=2u l=14.48u
.ends lo_buffer
