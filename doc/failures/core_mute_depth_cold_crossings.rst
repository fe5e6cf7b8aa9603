Core: mute depth missed at the cold crossings with bcs passives
===============================================================

The first crossing run on the extracted core left 0.981 mV of IF at cold_bcs and 1.075 mV at
cold_3v6_bcs from a -30 dBm carrier with the mute on, against the 0.87 mV of the ``mute_depth``
row. The drawn series switches carry 3.39 fF of wiring from each pin to the far side, in parallel
with the off switch, and the 20 um shunt switch across the bases let too much of what came
through reach the IF.

The shunt switch is now 40 um wide, which halves its on-resistance, and the two crossings read
0.553 and 0.616 mV (Crossings, section Mute depth).
