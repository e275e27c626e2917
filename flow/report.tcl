# One corner of the routed np_timing, read afresh: slack with the derate, cell area, antennas
set results $::env(NP_RESULTS)
set corner $::env(NP_CORNER)

read_db $results/6_final.odb
read_liberty $::env(NP_LIBERTY)

set ::clock_tree_built 1
read_sdc $::env(NP_SDC_FILE)
read_spef $results/6_final.spef

puts "corner $corner"
puts "liberty [file tail $::env(NP_LIBERTY)]"
check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

# Each synchronous pin's worst path, with the input delay it starts from, from which measure.flow
# takes the pin's setup and hold time. The first point of a path from a port arrives at its delay.
puts "clock_period [format %.4f [get_property [get_clocks clk] period]]"
foreach port [get_ports {fire start[*] pw[*] rzw[*] ncyc[*]}] {
    foreach {check delay} {setup max hold min} {
        set path [lindex [find_timing_paths -from $port -path_delay $delay -group_path_count 1] 0]
        if {$path eq ""} {
            puts "pin $check [get_full_name $port] unconstrained"
            continue
        }
        set input_delay [get_property [lindex [get_property $path points] 0] arrival]
        puts "pin $check [get_full_name $port] slack [format %.4f [get_property $path slack]]\
            input_delay [format %.4f $input_delay]"
    }
}

# release of the synchronized reset at the state registers
report_checks -to [all_registers -async_pins] -path_delay max -format full_clock_expanded -digits 3
report_checks -to [all_registers -async_pins] -path_delay min -format full_clock_expanded -digits 3
foreach {check delay} {recovery max removal min} {
    set path [lindex [find_timing_paths -to [all_registers -async_pins] -path_delay $delay -group_path_count 1] 0]
    if {$path eq ""} {
        puts "reset_$check unconstrained"
    } else {
        puts "reset_$check slack [format %.4f [get_property $path slack]]"
    }
}

# cell area without fill, taps and decaps
set logic_area 0.0
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if {[regexp {__(fill|decap|tapvpwrvgnd)_} [$master getName]]} {
        continue
    }
    set logic_area [expr {$logic_area + double([$master getWidth]) * [$master getHeight] / ($dbu * $dbu)}]
}
puts "logic_area_um2 [format %.2f $logic_area]"

check_antennas -report_file $::env(NP_ANTENNA_REPORT)
