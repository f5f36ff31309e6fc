# ---------------------------------------------------------------
# constraint.sdc   THURS logic at the 40 MHz conversion clock
# ---------------------------------------------------------------
set clk_period 25.0

# ---------------------------------------------------------------
# Clock
# ---------------------------------------------------------------
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]
set_timing_derate -early 0.95
set_timing_derate -late  1.05

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# ---------------------------------------------------------------
# Ports
# ---------------------------------------------------------------
set inputs [delete_from_list [all_inputs] [get_ports clk]]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_load 0.01 [all_outputs]

# The stage's phase and decision settle a few ns after the edge, the back
# end's code likewise, and the trim port is written from the same clock.
set_input_delay  -clock clk -max 5.0 $inputs
set_input_delay  -clock clk -min 0.5 $inputs
set_output_delay -clock clk -max 5.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# rst_n arrives unsynchronised and clears only the reset synchroniser, so it
# keeps a bound but no removal check. The bound counts from the clock edge and
# holds the input delay above, which leaves 5 ns for its wire.
set_max_delay 10.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
