# dufband control logic constraints
#
# The logic is combinational, and its pins are static control levels driven
# through 1 kohm. A virtual clock of 10 ns gives each path a budget that such
# a pin would meet many times over, and still catches a broken netlist or a
# driver too weak for its switch gates.

current_design dufband_ctrl

# time against a virtual clock
set period_ns 10.0
create_clock -name control -period $period_ns

# leave a fifth of the period on each side for the driver and the switches
set input_ns [expr {0.2 * $period_ns}]
set output_ns [expr {0.2 * $period_ns}]
set_input_delay -max $input_ns -clock control [all_inputs]
set_input_delay -min 0.0 -clock control [all_inputs]
set_output_delay -max $output_ns -clock control [all_outputs]
set_output_delay -min 0.0 -clock control [all_outputs]

# drive the inputs through 1 kohm into the pin
# 1 kohm into some 10 fF of pin and wire gives a 25 ps edge; 0.2 ns covers it.
set_input_transition 0.2 [all_inputs]

# load the outputs with the switch gates, as tests/ctrl/ctrl_netlist.sp does
set_load 1.0 [all_outputs]
set_load 3.0 [get_ports {rf_sw[*]}]

# derate every delay by 5 %
set_timing_derate -late 1.05
set_timing_derate -early 0.95
