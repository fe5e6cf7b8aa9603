* mixer model in place of the analog blocks
.subckt mixer_analog rf_p rf_n lo_in_p lo_in_n if_p if_n iref mute cmp_en cmp_clk
+ trim0 trim1 trim2 trim3 trim4 trim5 cmp vcc vdd_logic vss
nmixer rf_p rf_n lo_in_p lo_in_n if_p if_n mute trim0 trim1 trim2 trim3 trim4 trim5
+ vcc vdd_logic vss orpine_mixer_fit

* reference input at about the bias diode's voltage, comparator idle and low
* The model has no comparator and no reference input, so both get a dc path here.
rref iref vss 20k
rcmp cmp vss 1meg
.ends mixer_analog
