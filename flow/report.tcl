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
