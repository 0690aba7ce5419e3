# Calibration SAR constraints

current_design duitap_cal

# 26 MHz reference clock
set clk_period 38.46
create_clock -name clk -period $clk_period [get_ports clk]

# Propagate the clock once the tree is built
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# Derate 5%, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port budgets against the clock
# A fifth of the period covers the strobe buffer and the comparator's decision
# ahead of cmp, and the buffers to the DAC switches and the comparator behind
# the outputs.
set io_delay [expr {0.2 * $clk_period}]
set inputs [get_ports {cmp rst_n mode[*]}]
set_input_delay -max $io_delay -clock clk $inputs
set_input_delay -min 0 -clock clk $inputs
set_output_delay -max $io_delay -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]

# Drive and load
# Each output drives a kit buffer and its wire.
set_input_transition 0.2 [all_inputs]
set_load 0.01 [all_outputs]
set_max_fanout 8 [current_design]

# Reset removal
# rst_n only releases the two-stage synchroniser, which resolves a late
# release itself, so its removal check is dropped while recovery stays timed.
set_false_path -hold -from [get_ports rst_n]
