# np_timing at 150 MHz
current_design np_timing

set period 6.667
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# The inputs come from chip pins and the outputs drive the channel's 1.8 V buffers next to the
# block, so a fifth of the period is left outside on each side.
set outside [expr {0.2 * $period}]
set inputs [delete_from_list [all_inputs] [get_ports clk]]
set_input_delay -clock clk -max $outside $inputs
set_input_delay -clock clk -min 0 $inputs
set_output_delay -clock clk -max $outside [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.01 [all_outputs]

# 5% on every cell and net, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}
