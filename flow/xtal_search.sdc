# Search logic constraints

current_design xtal_search

# Search clock at 32 MHz
set clk_period 31.25
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# Budget a fifth of the period on each side
set io_delay [expr $clk_period * 0.2]
set_input_delay $io_delay -clock clk [get_ports {en rst_n wait_ticks[*]}]
set_output_delay $io_delay -clock clk [get_ports {bias[*] done}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs -no_clocks]
set_load 0.01 [all_outputs]

# amp_hi is asynchronous and enters through the two-flop synchroniser
set_false_path -from [get_ports amp_hi]

# Derate every path by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}
