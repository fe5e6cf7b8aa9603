supply to differential IF gain, 1 to 20 MHz, and the path that each block's supply takes
.include circuit/mixer_analog.spice
.include circuit/core.spice
.include circuit/lo_buffer.spice
.include circuit/bias.spice
.include circuit/trim_dac.spice
.include circuit/comparator.spice

* one vcc source a block, all at the same dc, so the ripple can enter by one block at a time
vcc_core vcc_core 0 dc {vdd} ac 1
vcc_bias vcc_bias 0 dc {vdd} ac 1
vcc_lo vcc_lo 0 dc {vdd} ac 1
vcc_dac vcc_dac 0 dc {vdd} ac 1
vcc_cmp vcc_cmp 0 dc {vdd} ac 1
vdl vdd_logic 0 dc {vdd_logic} ac 0
iref vcc_bias iref 50u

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

* the blocks as mixer_analog wires them
xbias iref vcc_bias 0 vb_tail vb_rf vb_lo vb_ef vb_dac vb_dacc vb_cmp vb_cmpc bias
xlo lo_in_p lo_in_n lo_p lo_n vb_lo vb_ef vcc_lo 0 lo_buffer
xcore rf_p rf_n lo_p lo_n if_p if_n vb_rf vb_tail mute vdd_logic vcc_core 0 core
xdac if_p if_n trim0 trim1 trim2 trim3 trim4 trim5 mute vb_dac vb_dacc vdd_logic vcc_dac 0 trim_dac
xcmp if_p if_n cmp_clk cmp_en cmp vb_cmp vb_cmpc vcc_cmp vdd_logic 0 comparator
cout cmp 0 5f

* seed the comparator's preamplifier nodes as en low leaves them
* The pair sits at zero current there, and the extracted npn13G2 self-heats, so from scratch the
* operating point can fail. The emitters sit a threshold under vcc on their hold and the
* collectors at vcc.
.nodeset v(xcmp.emit)={vdd-0.67}
.nodeset v(xcmp.col_p)={vdd} v(xcmp.col_n)={vdd}

* Straight to gmin stepping, where the plain Newton start fails at every operating point of the
* extracted blocks (note Trim search: sample 12 at ss_cold gives no value)
.options noopiter

.control
* ripple on every vcc pin at once
ac dec 20 1meg 20meg
let gain_vcc = db(v(if_p)-v(if_n))
let vcc_gain_db = vecmax(gain_vcc)
set vcc_worst = "$&vcc_gain_db"
let worst_frequency = vecmax((gain_vcc ge vcc_gain_db)*real(frequency))
set frequency = "$&worst_frequency"
destroy all

* the same ripple entering by one block's supply at a time, read at the worst frequency
alter vcc_core acmag=0
alter vcc_bias acmag=0
alter vcc_lo acmag=0
alter vcc_dac acmag=0
alter vcc_cmp acmag=0
foreach block core bias lo dac cmp
  alter vcc_$block acmag=1
  ac lin 1 $frequency $frequency
  * A path that the circuit's symmetry cancels reads at the 1e-20 V floor.
  let value = db(abs(v(if_p)-v(if_n))+1e-20)
  set path_$block = "$&value"
  destroy all
  alter vcc_$block acmag=0
end

* ripple on vdd_logic
alter vdl acmag=1
ac dec 20 1meg 20meg
let gain_logic = db(v(if_p)-v(if_n))
meas ac logic_gain_db max gain_logic

* print the worst of the two, and each block's path
let vcc_db = $vcc_worst
let supply_gain_db = (vcc_db+logic_gain_db+abs(vcc_db-logic_gain_db))/2
echo "supply_gain_db = $&supply_gain_db"
echo "vcc_gain_db = $vcc_worst"
echo "logic_gain_db = $&logic_gain_db"
let worst_frequency_mhz = $frequency/1e6
echo "worst_frequency_mhz = $&worst_frequency_mhz"
echo "path_core_db = $path_core"
echo "path_bias_db = $path_bias"
echo "path_lo_buffer_db = $path_lo"
echo "path_trim_dac_db = $path_dac"
echo "path_comparator_db = $path_cmp"
.endc
.end
