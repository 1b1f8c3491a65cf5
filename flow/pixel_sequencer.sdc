current_design pixel_sequencer

# CLOCK
set clk_period 100.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DRIVERS AND LOADS
set inputs [list [get_ports line_start] [get_ports rst_n] [get_ports src] [get_ports {code[*]}]]
set outputs [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 $outputs  ;# level shifter input and its wire

# DERATE
set derate_pct 5
set_timing_derate -early [expr {1.0 - $derate_pct / 100.0}]
set_timing_derate -late [expr {1.0 + $derate_pct / 100.0}]

# PORT BUDGETS
# The delays count from the mean clock arrival at the registers once the tree is built,
# so the flow reads this file again after CTS.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max [expr {0.2 * $clk_period}] $inputs
set_input_delay {*}$outside -min 0.0 $inputs
set_output_delay {*}$outside -max [expr {0.2 * $clk_period}] $outputs
set_output_delay {*}$outside -min 0.0 $outputs
