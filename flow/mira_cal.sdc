source /opt/signoff/sdc.tcl

set period 100.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

set inputs [get_ports {rst_n comp track}]
set outputs [all_outputs]

# ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [concat [get_ports clk] $inputs]
set_load 0.01 $outputs
set_max_fanout 8 [current_design]
set_max_transition 1.0 [current_design]

# budgets
# a fifth of the period is left to the logic outside (comp comes through mira_lsdn),
# counted from the registers' mean clock arrival once the tree is built
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max [expr {0.2 * $period}] $inputs
set_input_delay {*}$outside -min 1.0 $inputs
set_output_delay {*}$outside -max [expr {0.2 * $period}] $outputs
set_output_delay {*}$outside -min 0.0 $outputs

# derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05
