# One corner of the routed np_timing, read afresh: slack with the derate, area, antennas, clock gate, idle power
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

# clock gate, its enable's setup and hold, and the registers behind it
# Each register's clock is followed back through the tree's buffers to the gate or to the port.
proc clock_source {pin} {
    set iterm [sta::sta_to_db_pin $pin]
    while {$iterm ne "NULL" && [$iterm getNet] ne "NULL"} {
        set driver NULL
        foreach term [[$iterm getNet] getITerms] {
            if {[$term isOutputSignal]} {
                set driver $term
            }
        }
        if {$driver eq "NULL"} {
            return port
        }
        set master [[[$driver getInst] getMaster] getName]
        if {[string match sky130_fd_sc_hd__dlclkp_* $master]} {
            return gate
        }
        if {![regexp {^sky130_fd_sc_hd__(clk)?buf_} $master]} {
            return $master
        }
        set iterm [[$driver getInst] findITerm A]
    }
    return open
}

set gates [get_cells -quiet -filter "ref_name =~ sky130_fd_sc_hd__dlclkp_*" *]
puts "clock_gates [llength $gates]"
if {[llength $gates] == 1} {
    set enable [get_pins "[get_full_name $gates]/GATE"]
    report_checks -to $enable -path_delay max -format full_clock_expanded -digits 3
    report_checks -to $enable -path_delay min -format full_clock_expanded -digits 3
    foreach {check delay} {setup max hold min} {
        set path [lindex [find_timing_paths -to $enable -path_delay $delay -group_path_count 1] 0]
        if {$path eq ""} {
            puts "gate_$check unconstrained"
        } else {
            puts "gate_$check slack [format %.4f [get_property $path slack]]"
        }
    }
    set sources [dict create gate 0 port 0]
    foreach pin [all_registers -edge_triggered -clock_pins] {
        dict incr sources [clock_source $pin]
    }
    puts "registers gated [dict get $sources gate] free [dict get $sources port]"
    if {[dict size $sources] > 2} {
        puts "registers clocked from elsewhere: $sources"
    }
}

# idle power: rst_n released, every other input static, the clock running at its period
# The gate stays closed in receive and sleep (the Icarus testbench counts no gated clock edge
# there), so its enable is given no activity and the registers behind it see no clock.
if {[llength $gates] == 1} {
    set_power_activity -input -activity 0 -duty 0
    set_power_activity -input_ports rst_n -activity 0 -duty 1
    set_power_activity -pins $enable -activity 0 -duty 0
    puts "idle_power begin"
    report_power -digits 4
    puts "idle_power end"
}

# The clock port's own net is charged by the driver outside the block, so report_power leaves it out.
with_output_to_variable clock_net {report_net -digits 5 clk}
if {[regexp {Total capacitance: ([0-9.eE+-]+)-([0-9.eE+-]+)} $clock_net -> least most]} {
    puts "clock_input_load_pf [format %.5f $most]"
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
