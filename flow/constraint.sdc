# np_timing at 150 MHz
current_design np_timing

set period 6.667
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# synchronous pins
# fire and the configuration come from logic on the same clock. A fifth of the period is left to
# the driver's clock-to-output time and wiring, and the least delay stands for the driver's own
# clock latency and clock-to-output time. With a least delay of 0 the flow puts about a nanosecond
# of hold buffers in front of the capture logic, which the slow corner's setup then pays for.
set synchronous [get_ports {fire start[*] pw[*] rzw[*] ncyc[*]}]
set_input_delay -clock clk -max [expr {0.2 * $period}] $synchronous
set_input_delay -clock clk -min 0.5 $synchronous

# asynchronous pins
# rst_n reaches only the reset synchronizer's clears, and sleep_req only the first flop of its
# synchronizer, so neither has a path to time. The synchronized reset that releases the state
# registers starts at a flop on clk, so its recovery and removal are timed like any other path.
set asynchronous [get_ports {rst_n sleep_req}]
set_input_delay -clock clk 0 $asynchronous
set_false_path -from $asynchronous

# The outputs drive the channel's 1.8 V buffers next to the block.
set_output_delay -clock clk -max [expr {0.2 * $period}] [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [concat $synchronous $asynchronous]
set_load 0.01 [all_outputs]

# 5% on every cell and net, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}
