# ============================================================================
# goats_ctrl.sdc: controller timing at 10 MHz
# ============================================================================

current_design goats_ctrl

# Clock
create_clock -name clk -period 100.0 [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# The flow sources this file again after the clock tree is built, and the
# tree's own delays then replace the ideal clock.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# Ports
set inputs [delete_from_list [all_inputs] [get_ports clk]]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

set_input_delay  -clock clk -max 20.0 $inputs
set_input_delay  -clock clk -min  2.0 $inputs
set_output_delay -clock clk -max 20.0 [all_outputs]
set_output_delay -clock clk -min  0.0 [all_outputs]

set_max_fanout 8 [current_design]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late  1.05
