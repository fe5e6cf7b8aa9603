mute depth, the conversion stimulus with the mute on
.include circuit/mixer_analog.spice
.include benches/conversion_stimulus.spice

* mute on from the logic supply
vmute mute_src 0 {vdd_logic}
rmute mute_src mute 50

* KLU, which gave the sparse solver's figures at every sign-off corner and factors several times faster
* (note CI: the sparse solver's factoring ran CI over its time limit)
.options klu method=gear reltol=1e-4
.control
save v(if_p) v(if_n) v(rf_p) v(rf_n)
tran 10p 150n 0 10p

* write the waveforms for the post script
let vif = v(if_p)-v(if_n)
let vrf = v(rf_p)-v(rf_n)
set wr_singlescale
set wr_vecnames
wrdata mute.txt vif vrf
.endc
.end
