* Comparator

.subckt comparator in_p in_n clk en out vb_cmp vb_cmpc vcc vdd_logic vss

* Preamplifier pair
* Use 64 instances a side, because the npn13G2 area draw alone gives 0.55 mV sigma at 85 C with
* 64 and 0.77 mV with 32, and the latch and fold stage need the rest of the 2.3 mV budget.
Xpair_p1 col_p in_p emit vss comparator_npn8
Xpair_p2 col_p in_p emit vss comparator_npn8
Xpair_p3 col_p in_p emit vss comparator_npn8
Xpair_p4 col_p in_p emit vss comparator_npn8
Xpair_p5 col_p in_p emit vss comparator_npn8
Xpair_p6 col_p in_p emit vss comparator_npn8
Xpair_p7 col_p in_p emit vss comparator_npn8
Xpair_p8 col_p in_p emit vss comparator_npn8
Xpair_n1 col_n in_n emit vss comparator_npn8
Xpair_n2 col_n in_n emit vss comparator_npn8
Xpair_n3 col_n in_n emit vss comparator_npn8
Xpair_n4 col_n in_n emit vss comparator_npn8
Xpair_n5 col_n in_n emit vss comparator_npn8
Xpair_n6 col_n in_n emit vss comparator_npn8
Xpair_n7 col_n in_n emit vss comparator_npn8
Xpair_n8 col_n in_n emit vss comparator_npn8

* Bias the tail
* twenty times the 1u/2u vb_cmp diode, 0.2 mA
Xtail tail vb_cmp vss vss sg13_hv_nmos w=20u l=2u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u

* Switch the tail with en
* On the drain side the switch leaves the tail's gate and source where they are. Turning on still
* lifts vb_cmp by about 25 mV through the tail's channel charge, and 3 to 5 mV of that is left at
* the first decision, 75 ns later. 8/0.45 drops 56 to 88 mV.
Xtail_sw emit en_hv tail vss sg13_hv_nmos w=8u l=0.45u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
* Hold the emitters a threshold below vcc while off
* With no collector current the collectors sit at vcc, and floating emitters would leave the pair
* near 1.6 V of Vce at 3.6 V. 16 um lifts the emitters and their 0.2 pF of drawn wiring before the
* fold lets the collectors go at disable.
Xemit_hold vcc en_hv_b emit vss sg13_hv_nmos w=16u l=0.45u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u

* Load the collectors
* 5 kohm carries 0.1 mA of pair and 0.1 mA of fold current
Xload_p vcc col_p vss comparator_load
Xload_n vcc col_n vss comparator_load

* Fold into the logic domain
* W/L of 150 keeps 1/gm near 1 kohm, well below the collector load
Xfold_p fold_d_p vb_cmpc col_p col_p sg13_hv_pmos w=60u l=0.4u ng=12 as=12.9p ad=11.4p ps=75.16u pd=64.56u
Xfold_n fold_d_n vb_cmpc col_n col_n sg13_hv_pmos w=60u l=0.4u ng=12 as=12.9p ad=11.4p ps=75.16u pd=64.56u
* Hold the fold gates against the kick of the fold drains at enable
* The drains fall by about 2 V and pull vb_cmpc down through the folds' Cgd. 0.25 pF to vcc keeps
* the pair's base-collector forward bias under 0.3 V for those few ns, and the bias block's string
* still restores vb_cmpc to within 1 mV by the first decision.
Xcd_cmpc vb_cmpc vcc cap_cmim w=12.9u l=12.9u
* Switch the fold drains with en
* The fold gates stay on vb_cmpc, so the fold holds the collectors near their final level from the
* start and the pair's Vce stays low while the tail turns on. Off, the latch inputs fall to vss
* with their loads. 4/0.45 drops 44 mV in series with the fold's output current.
Xfold_sw_p fold_p fold_on fold_d_p vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xfold_sw_n fold_n fold_on fold_d_n vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* Drive them from en_hv_b, which the level shifter pulls down hard and lets up slowly, while the
* tail follows en_hv, which rises slowly and falls hard. The fold then turns on before the tail
* and off after it, and holds the collectors down while the emitters rise at disable. The long
* nmos puts the inverter's threshold high, so the fold lets go only once en_hv_b has risen far
* enough to turn the emitter hold on.
Xfold_on_p fold_on en_hv_b vcc vcc sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xfold_on_n fold_on en_hv_b vss vss sg13_hv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 6.5 kohm puts the latch inputs near 0.65 V, wide for matching
Xrfold_p fold_p vss vss rppd w=2u l=50u
Xrfold_n fold_n vss vss rppd w=2u l=50u
* 0.5 pF holds the kickback of the latch reset below 0.1 V
Xcfold_p fold_p vss cap_cmim w=18.3u l=18.3u
Xcfold_n fold_n vss cap_cmim w=18.3u l=18.3u

* Shift en to vcc, as the mute level shifter does
* The hv pull-downs see only vdd_logic of gate drive (1.08 V at ss_cold), so they are wide and
* the cross-coupled pmos are long.
Xen_inv en_b en vss vss sg13_lv_nmos w=0.74u l=0.13u as=0.25p ad=0.25p ps=2.16u pd=2.16u
Xen_invp en_b en vdd_logic vdd_logic sg13_lv_pmos w=1.12u l=0.13u as=0.38p ad=0.38p ps=2.92u pd=2.92u
Xls_n1 en_hv_b en vss vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xls_n2 en_hv en_b vss vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xls_p1 en_hv_b en_hv vcc vcc sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xls_p2 en_hv en_hv_b vcc vcc sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Gate the clock
Xclk clk_on clk en vdd_logic vss sg13g2_and2_1

* Regenerate
Xsa_tail sa_tail clk_on vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* fold_n rises when in_p is higher, so it pulls sa_p low; 16/0.5 for matching
Xsa_in_p sa_x_p fold_n sa_tail vss sg13_lv_nmos w=16u l=0.5u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
Xsa_in_n sa_x_n fold_p sa_tail vss sg13_lv_nmos w=16u l=0.5u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
* 4/0.3 cross-coupled pairs for matching
Xsa_nl_p sa_p sa_n sa_x_p vss sg13_lv_nmos w=4u l=0.3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xsa_nl_n sa_n sa_p sa_x_n vss sg13_lv_nmos w=4u l=0.3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xsa_pl_p sa_p sa_n vdd_logic vdd_logic sg13_lv_pmos w=4u l=0.3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xsa_pl_n sa_n sa_p vdd_logic vdd_logic sg13_lv_pmos w=4u l=0.3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Precharge while the clock is low
Xsa_rst_p sa_p clk_on vdd_logic vdd_logic sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xsa_rst_n sa_n clk_on vdd_logic vdd_logic sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xsa_rst_xp sa_x_p clk_on vdd_logic vdd_logic sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xsa_rst_xn sa_x_n clk_on vdd_logic vdd_logic sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Buffer both latch nodes alike
* Keep a buffer between each latch node and the hold latch. The hold latch loads its two inputs
* differently and by state, and that showed up as memory at 85 C.
Xbuf_p sa_p_buf sa_p vdd_logic vss sg13g2_buf_1
Xbuf_n sa_n_buf sa_n vdd_logic vss sg13g2_buf_1

* Hold the decision, cleared while en is low
Xset out sa_p_buf out_b vdd_logic vss sg13g2_nand2_1
Xreset out_b sa_n_buf out en vdd_logic vss sg13g2_nand3_1

.ends comparator

* Eight pair transistors
* Repeat the instance, because each npn13G2 draws its own area factor. Self-heating is off: each
* instance dissipates about 1 uW (under 0.02 K), and its thermal node stalled the operating point.
.subckt comparator_npn8 c b e bn
X1 c b e bn npn13G2 Nx=1 selft=0
X2 c b e bn npn13G2 Nx=1 selft=0
X3 c b e bn npn13G2 Nx=1 selft=0
X4 c b e bn npn13G2 Nx=1 selft=0
X5 c b e bn npn13G2 Nx=1 selft=0
X6 c b e bn npn13G2 Nx=1 selft=0
X7 c b e bn npn13G2 Nx=1 selft=0
X8 c b e bn npn13G2 Nx=1 selft=0
.ends comparator_npn8

* Collector load
* Build it from four core load segments, so the collector drop tracks the IF drop.
.subckt comparator_load top bottom bn
X1 top m1 bn rsil w=1u l=181u
X2 m1 m2 bn rsil w=1u l=181u
X3 m2 m3 bn rsil w=1u l=181u
X4 m3 bottom bn rsil w=1u l=181u
.ends comparator_load
