# fercal_digital constraints: 12 MHz clock, ports against the clock edge, 5% derate

set period 83.33
set port_budget [expr {0.2 * $period}]

create_clock -name clk -period $period [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# ports
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 $inputs
set_input_delay -max $port_budget -clock clk $inputs
set_input_delay -min 0 -clock clk $inputs
set_load 0.02 [all_outputs]
set_output_delay -max $port_budget -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
