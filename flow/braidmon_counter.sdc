# braidmon_counter timing constraints

# Port budgets count from the mean clock arrival at the registers once the tree is built.
source /opt/signoff/sdc.tcl

# Clocks
create_clock -name clk_ref -period 10.0 [get_ports clk_ref]
create_clock -name ctr_clk -period 4.0 [get_ports ctr_clk]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# ctr_clk comes from the prescaler and has no phase relation to clk_ref. Every crossing
# lands on the first flop of a two-flop synchroniser (clear_pipe, window_pipe,
# clear_back_pipe, window_back_pipe), except count and count_over into code and
# overflow, which are captured only after the closed window has come back through
# window_back_pipe, so they have been still for at least a reference cycle.
set_clock_groups -name unrelated -asynchronous -group [get_clocks clk_ref] -group [get_clocks ctr_clk]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# Drivers and loads
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports {clk_ref rst_n start wsel}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports ctr_clk]
set_load 0.010 [all_outputs]
set_load 0.025 [get_ports ring_en]
set_max_fanout 8 [current_design]

# Port budgets
set outside [at_mean_arrival clk_ref]
set controls [get_ports {rst_n start wsel}]
set_input_delay {*}$outside -max 2.0 $controls
set_input_delay {*}$outside -min 0.0 $controls
set_output_delay {*}$outside -max 2.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
