Trim DAC: logic supply ripple at the IF
=======================================

Ripple on ``vdd_logic`` reached the IF through the channel charge of the conducting steering
switches, whose drivers ran straight from the logic supply.

The drivers now run from ``vdd_logic`` through a 50 ns RC (25 kohm rppd, 2 pF cmim), which still
brings the gates up within 150 ns of power-up.
