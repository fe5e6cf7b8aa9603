* extracted core, cut down: every pair's nets with their capacitors
.subckt core if_p if_n lo_p lo_n rf_p rf_n vss
c1 if_p vss 60f
c2 if_n vss 60f
c3 lo_p vss 80f
c4 lo_n vss 79.2f
c5 lo_p if_p 0.5f
c6 lo_n if_p 0.2f
c7 lo_p if_n 0.3f
c8 lo_n if_n 0.4f
c9 quad_in_p vss 100f
c10 quad_in_n vss 101f
c11 base_p vss 30f
c12 base_n
+ vss 33f
c13 rf_p vss 10f
c14 rf_n vss 10f
c15 e_p vss 9f
.ends core
