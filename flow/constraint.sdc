# Tintap control logic constraints

current_design tintap_ctrl

# Clock at 1 MHz
set clk_period 1000
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Propagate the clock once the tree is built
if { [info exists ::clock_tree_built] && $::clock_tree_built } {
  set_propagated_clock [get_clocks clk]
}

# Derate cells and nets by 5%
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# Drive the inputs and load the outputs
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk code* comparator_out idle reset_n}]
set_load 0.01 [all_outputs]

# Budget a fifth of the period outside
set_input_delay [expr $clk_period * 0.2] -clock clk [get_ports {code* comparator_out idle}]
set_output_delay [expr $clk_period * 0.2] -clock clk [all_outputs]

# Bound RESET_N, which is asynchronous: the two-stage synchroniser takes its release
set_max_delay [expr $clk_period * 0.5] -ignore_clock_latency -from [get_ports reset_n]
set_false_path -hold -from [get_ports reset_n]
