source /opt/signoff/sdc.tcl

# CLOCK
create_clock -name clk -period 5.0 [get_ports clk]

# DERATES
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# PORTS
# The slices' SR latches settle near 2.65 ns after CLK, so the thermometer lines are
# constrained 2.7 ns late. The output budget covers the XOR tree after the register.
set outside [at_mean_arrival clk]
set inputs [all_inputs -no_clocks]
set_input_delay {*}$outside -max 2.7 $inputs
set_input_delay {*}$outside -min 0.4 $inputs
set_output_delay {*}$outside -max 1.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
