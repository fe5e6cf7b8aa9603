conversion gain of the assembled analog top, 2.45 GHz RF at -30 dBm to 10 MHz IF
.include circuit/mixer_analog.spice
.include circuit/core.spice
.include circuit/lo_buffer.spice
.include circuit/bias.spice
.include circuit/trim_dac.spice
.include circuit/comparator.spice
.include benches/conversion_stimulus.spice

* mute off
rmute 0 mute 50

* KLU, which gave the sparse solver's figures at every sign-off corner and factors several times faster
* (note CI: the sparse solver's factoring ran CI over its time limit)
.options klu method=gear reltol=1e-4
.control
* Probe only the top's pins and its own nets, which extraction of the whole top keeps.
save v(if_p) v(if_n) v(rf_p) v(rf_n) v(xdut.lo_p) v(xdut.lo_n) i(vcc)
tran 10p 150n 0 10p

* write the waveforms for the post script
let vif = v(if_p)-v(if_n)
let vrf = v(rf_p)-v(rf_n)
let vlo = v(xdut.lo_p)-v(xdut.lo_n)
set wr_singlescale
set wr_vecnames
wrdata conversion.txt vif vrf vlo

* supply current over the window
let isupply = -i(vcc)
meas tran isupply_avg avg isupply from=50n to=150n
let supply_current_ma = 1e3*isupply_avg
echo "supply_current_ma = $&supply_current_ma"
.endc
.end
