LO amplitude at the quad bases, LO alone
.include circuit/mixer_analog.spice
* Name every block, so that a configuration that lists the LO buffer alone takes the rest as schematic
.include circuit/core.spice
.include circuit/lo_buffer.spice
.include circuit/bias.spice
.include circuit/trim_dac.spice
.include circuit/comparator.spice

* supplies and reference
vcc vcc 0 {vdd}
vdl vdd_logic 0 {vdd_logic}
iref vcc iref 50u

* RF source idle
rrf_p rf_p 0 50
rrf_n rf_n 0 50

* LO, 300 mV peak differential EMF from 100 ohm
vlo_p lo_src_p 0 sin(0 0.15 2.44g 0 0 0)
vlo_n lo_src_n 0 sin(0 0.15 2.44g 0 0 180)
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
tran 1p 5.5n 0 1p

* fundamental over ten whole LO periods after 1.4 ns
* The quad bases settle their small rectified shift with the 6 ns of the 3 pF and 2 kohm, which
* moves the dc but not the LO tone.
let w = 2*pi*2.44e9
let vlo = v(xdut.lo_p)-v(xdut.lo_n)
let lo_p_c = v(xdut.lo_p)*cos(w*time)
let lo_p_s = v(xdut.lo_p)*sin(w*time)
let lo_n_c = v(xdut.lo_n)*cos(w*time)
let lo_n_s = v(xdut.lo_n)*sin(w*time)
let vlo_c = vlo*cos(w*time)
let vlo_s = vlo*sin(w*time)
meas tran lo_p_ci integ lo_p_c from=1.4n to=5.49836n
meas tran lo_p_si integ lo_p_s from=1.4n to=5.49836n
meas tran lo_n_ci integ lo_n_c from=1.4n to=5.49836n
meas tran lo_n_si integ lo_n_s from=1.4n to=5.49836n
meas tran vlo_ci integ vlo_c from=1.4n to=5.49836n
meas tran vlo_si integ vlo_s from=1.4n to=5.49836n

* print the amplitudes in mV peak
let scale = 2e3/(5.49836e-9-1.4e-9)
let lo_amplitude_mv = scale*sqrt(vlo_ci^2+vlo_si^2)
let lo_p_amplitude_mv = scale*sqrt(lo_p_ci^2+lo_p_si^2)
let lo_n_amplitude_mv = scale*sqrt(lo_n_ci^2+lo_n_si^2)
echo "lo_amplitude_mv = $&lo_amplitude_mv"
echo "lo_p_amplitude_mv = $&lo_p_amplitude_mv"
echo "lo_n_amplitude_mv = $&lo_n_amplitude_mv"
.endc
.end
