# Calibration logic constraints

source /opt/signoff/sdc.tcl

# 20 MHz clock
set clk_period 50.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Comparator clock from the clock gate
# cmp_clk is cmp_gate AND NOT clk, with cmp_gate from a rising-edge register. The clock is named
# on the port as a -combinational clock, so that its latency is traced through the gate and never
# through the enable's register.
create_generated_clock -name cmp_clk -source [get_ports clk] -combinational -invert [get_ports cmp_clk]

# 5% derate, early and late, on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load at the ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]
set_max_fanout 8 [current_design]

# Port budgets from the mean clock arrival at the registers
# The comparator decides on the falling clock edge, so cmp arrives at most 30 ns into the cycle.
# en, trim_load and rst_n pass synchronisers and trim_in is held while it loads, so they get the
# same budget. The DAC code, the mute and the comparator enable must settle within the high half
# of the clock, which leaves the logic 5 ns of it.
set outside [at_mean_arrival clk]
set inputs [get_ports {rst_n en cmp trim_load trim_in[*]}]
set outputs [get_ports {trim[*] trim_code[*] mute cmp_en done}]
set_input_delay {*}$outside -max 30.0 $inputs
set_input_delay {*}$outside -min 0.0 $inputs
set_output_delay {*}$outside -max 45.0 $outputs
set_output_delay {*}$outside -min 0.0 $outputs

# Clock gating check on the gate that drives cmp_clk, with the flow's hold margin
source $::env(CAL_CLOCK_GATE_TCL)
check_clock_gate cmp_clk 0.1
